* rousha offset bench, zero differential input, one mismatch sample
* ---------------------------------------------------------------
* offset.sp  differential output offset, mean of eight held values
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs at vcm, 50 ohm sources
vinp     srcp    0       {vcm}
rinp     srcp    inp     50
vinn     srcn    0       {vcm}
rinn     srcn    inn     50

.control
set num_threads=1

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

* held values at the falling edges of p1n 5 to 12
save p1n outp outn
tran 0.05n 640n 0 0.1n
let level = supply/2
let total = 0
let edge  = 5
while edge < 13
  unlet held_at held_plus held_minus
  meas tran held_at when v(p1n)=$&level fall=$&edge
  meas tran held_plus find v(outp) at=held_at
  meas tran held_minus find v(outn) at=held_at
  let held_v = held_plus - held_minus
  let total = total + held_v
  let edge = edge + 1
end
let vos_mv = 1000*total/8
echo "vos_mv = $&vos_mv"
.endc
.end
