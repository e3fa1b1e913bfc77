* rousha start-up bench, supply and reference ramped from zero
* ---------------------------------------------------------------
* startup.sp  bias and output common mode settling after power-up
* ---------------------------------------------------------------
.include design/rousha.spice
.param vcm  = 1.5
.param ramp = 1u

* ---------------------------------------------------------------- supply and reference ramps
vdd      avdd    0       pwl(0 0 {ramp} {vdd})
vrefsup  refsup  0       pwl(0 0 {ramp} {vdd})
iiref    refsup  iref    pwl(0 0 {ramp} 20u)
rirefo   refsup  iref    10meg
vvcm     vcmsrc  0       {vcm}
rvcm     vcmsrc  vcm     100

* ---------------------------------------------------------------- clock running from the start
vclk     clksrc  0       pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclk     clksrc  clk     50

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs at vcm, 50 ohm sources
vinp     srcp    0       {vcm}
rinp     srcp    inp     50
vinn     srcn    0       {vcm}
rinn     srcn    inn     50

* ---------------------------------------------------------------- cmfb node discharged
* The tie holds the floating cmfb node at 0 V for the DC solution only,
* its 1 GOhm is far too weak to help the start-up.
rtie     cmfb    0       1g  noisy=0

* ---------------------------------------------------------------- next stage, opened by p1n
.include benches/next_stage.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Loosened for this transient alone. It reads the same start-up times in
* three quarters of the time (design notes, section 7.6).
option reltol=3e-4

* The tail is read from its copy in the bias replica (half the tail at
* 1:24), because the drawn op-amp's devices lose their names on extraction.
save p1n outp outn @n.xdut.xbias.xrts.nsg13_hv_pmos[ids]
tran 0.1n 6u 0 0.5n
let itail = 48*@n.xdut.xbias.xrts.nsg13_hv_pmos[ids]
wrdata startup.txt p1n outp outn itail
.endc
.end
