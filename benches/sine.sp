* rousha sine bench, 1.09375 MHz 2 Vpp differential at 20 MS/s
* ---------------------------------------------------------------
* sine.sp  THD, gain and supply current on 128 held samples
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param fin  = 1.09375e6
.param side = 0.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs, 50 ohm sources
vinp     srcp    0       sin({vcm} {side} {fin})
rinp     srcp    inp     50
vinn     srcn    0       sin({vcm} {-side} {fin})
rinn     srcn    inn     50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cmfb tie, narrowed by three DC sweeps and checked by .op
dc vtie 1.6 0.8 -0.005
let common = (v(outp) + v(outn))/2
meas dc coarse when common=$&vcmlevel cross=1
let from = coarse - 0.005
let to   = coarse + 0.005
dc vtie $&from $&to 2e-5
let common = (v(outp) + v(outn))/2
meas dc fine when common=$&vcmlevel cross=1
let from = fine - 4e-5
let to   = fine + 4e-5
dc vtie $&from $&to 1e-7
let common = (v(outp) + v(outn))/2
meas dc tie_v when common=$&vcmlevel cross=1
alter @vtie[dc] = tie_v
op
let op_cm_error_mv = 1000*((v(outp) + v(outn))/2 - vcmlevel)
echo "op_cm_error_mv = $&op_cm_error_mv"

* 32 settle-in periods, then 128 held samples
save p1n outp outn loadp loadn i(vdd)
tran 0.1n 8.01u 0 0.2n
wrdata sine.txt p1n outp outn loadp loadn i(vdd)
.endc
.end
