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
