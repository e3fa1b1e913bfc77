* ---------------------------------------------------------------
* fixture.spice  sources, clock and next-stage load for rousha
* ---------------------------------------------------------------
* The deck that includes this file places xdut (rousha_open), drives inp
* and inn, and sets vcm and the clock (clock_low, clock_top, clock_high,
* clock_period). vtie carries the trimmed cmfb level through a noiseless
* 1 GOhm resistor. It only pins the DC solution, because the cmfb node is
* capacitive and floats at DC.

* ---------------------------------------------------------------- supply and references
vdd      avdd    0       {vdd}
vvcm     vcmsrc  0       {vcm}
rvcm     vcmsrc  vcm     100
iiref    refsup  iref    20u
rirefo   refsup  iref    10meg
vrefsup  refsup  0       {vdd}

* ---------------------------------------------------------------- clock, 20 MHz, high in hold
vclk     clksrc  0       pulse({clock_low} {clock_top} 0 0.5n 0.5n {clock_high} {clock_period})
rclk     clksrc  clk     50

* The cross-coupled clock loops get a start matching the clock's first
* level, because their operating point alone may not converge.
.nodeset v(xdut.xclkgen.s0)={vdd - clock_low} v(xdut.xclkgen.h0)={clock_low}

* ---------------------------------------------------------------- cmfb tie
vtie     tie     0       1.0
rtie     cmfb    tie     1g  noisy=0

* ---------------------------------------------------------------- next stage, opened by p1n
.include benches/next_stage.spice

* ---------------------------------------------------------------- transfer phase, ideal
* Ideal switches and an ideal integrator on each side read the kept
* charge. They are the only ideal parts of the bench load, allowed
* because they act while p1d holds the next stage off the SHA, and they
* are open whenever p1n or p1d is high. The feedback capacitor is the next
* stage's own kit capacitor, so the reading has a gain of one at every
* corner. vcm is taken from the source side of rvcm, so that none of the
* charge moved here reaches the vcm pin.
*
* Control edges take 0.5 ns and start at these times, in ns after the
* start of the clock's fall (clock_high + 0.5n into every period):
*   reset      opens at 4.0, closes at the next clock rise
*   transfer   4.5 to 12.0, top plate to the virtual ground, bottom to vcm
*   handback   12.5 to 0.5 before the next clock rise, top plate to vcm,
*              bottom to the kept level
* The feedback capacitor is the kit's cap_cmim written out, its lead and
* core, because the subcircuit draws a mismatch value, and a draw here,
* ahead of xdut, would move every mismatch sample of the benches. The
* kept level is read where transfer starts to fall. The top plate is
* held on vcm while the bottom is driven, because a floating top plate
* follows the bottom and the capacitor comes back empty. The last edges
* lie on the clock's own edges, where the time steps are short anyway.
* At DC every switch but the reset is open.
vreset    reset     0  pulse(1 0 {clock_high + 4.5n}  0.5n 0.5n {clock_period - clock_high - 5.0n}  {clock_period})
vtransfer transfer  0  pulse(0 1 {clock_high + 5.0n}  0.5n 0.5n 7.0n                                {clock_period})
vhandback handback  0  pulse(0 1 {clock_high + 13.0n} 0.5n 0.5n {clock_period - clock_high - 14.0n} {clock_period})
.model transfer_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

rcfp      virtualp  feedbackp 55m        noisy=0
ccfp      feedbackp readp     cmim_core  l=36.46  w=36.46  scale=1
eintp     readp     vcmsrc    vcmsrc    virtualp  1e6
sresetp   virtualp  readp     reset     0  transfer_switch
stopp     topp      virtualp  transfer  0  transfer_switch
sbotp     botp      vcmsrc    transfer  0  transfer_switch
sbacktp   topp      vcmsrc    handback  0  transfer_switch
sbackbp   botp      readp     handback  0  transfer_switch

rcfn      virtualn  feedbackn 55m        noisy=0
ccfn      feedbackn readn     cmim_core  l=36.46  w=36.46  scale=1
eintn     readn     vcmsrc    vcmsrc    virtualn  1e6
sresetn   virtualn  readn     reset     0  transfer_switch
stopn     topn      virtualn  transfer  0  transfer_switch
sbotn     botn      vcmsrc    transfer  0  transfer_switch
sbacktn   topn      vcmsrc    handback  0  transfer_switch
sbackbn   botn      readn     handback  0  transfer_switch
