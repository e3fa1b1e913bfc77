* rousha single-ended sine bench, 1.09375 MHz 2 Vpp on inp alone
* ---------------------------------------------------------------
* sine_se.sp  THD for a single-ended drive, inn at vcm
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param fin  = 1.09375e6
.param side = 1.0
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- kept charge, read after p1d
.include benches/transfer.spice

* ---------------------------------------------------------------- inputs, 50 ohm sources
vinp     srcp    0       sin({vcm} {side} {fin})
rinp     srcp    inp     50
vinn     srcn    0       {vcm}
rinn     srcn    inn     50

.include benches/trim.control

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 8 settle-in periods, then 128 held samples. reltol is loosened for
* this transient alone, because it halves the run and moves THD by
* about 1 dB at -85 dBc (design notes, section 7.2).
option reltol=1e-3
save p1n p1nb p1d p1db outp outn readp readn vcmsrc transfer handback i(vdd)
tran 0.1n 6.81u 0 0.5n
let keptp = v(readp) - v(vcmsrc)
let keptn = v(readn) - v(vcmsrc)
wrdata sine_se.txt p1n p1nb p1d p1db outp outn keptp keptn transfer handback i(vdd)
.endc
.end
