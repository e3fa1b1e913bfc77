* rousha settle bench, full-scale step against a tenfold hold
* ---------------------------------------------------------------
* settle.sp  held value after a -1 V to +1 V differential step
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param side = 0.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.param tie  = 1.0
.param steps_before = 6
.param step_at = {(steps_before - 1)*clock_period + clock_high + 1n}
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}
.csparam hold_edge = {steps_before + 1}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs, 50 ohm sources
* The step starts the sampling phase of the measured sample.
vinp     srcp    0       pwl(0 {vcm - side} {step_at} {vcm - side} {step_at + 0.5n} {vcm + side})
rinp     srcp    inp     50
vinn     srcn    0       pwl(0 {vcm + side} {step_at} {vcm + side} {step_at + 0.5n} {vcm - side})
rinn     srcn    inn     50

.control
set num_threads=1

* cmfb tie trimmed until the .op output common mode is vcm
let low  = 0
let high = supply
let step = 0
while step < 24
  let middle = (low + high)/2
  alter @vtie[dc] = middle
  op
  let error = (v(outp) + v(outn))/2 - vcmlevel
  if error > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let op_cm_error_mv = 1000*error
echo "op_cm_error_mv = $&op_cm_error_mv"
let level = supply/2
let edge  = hold_edge

* normal hold
save p1n outp outn
tran 0.05n 360n 0 0.1n
meas tran normal_at when v(p1n)=$&level fall=$&edge
meas tran normal_plus find v(outp) at=normal_at
meas tran normal_minus find v(outn) at=normal_at
let normal_v = normal_plus - normal_minus

* tenfold hold, same input timing relative to the clock
alterparam clock_high = 249.5n
alterparam clock_period = 275n
reset
alter @vtie[dc] = middle
tran 0.05n 2.2u 0 0.1n
meas tran settled_at when v(p1n)=$&level fall=$&edge
meas tran settled_plus find v(outp) at=settled_at
meas tran settled_minus find v(outn) at=settled_at
let settled_v = settled_plus - settled_minus

let held_v = normal_v
let settled_diff_v = settled_v
let error_pct_fs = 100*abs(normal_v - settled_v)/2
echo "held_v = $&held_v"
echo "settled_diff_v = $&settled_diff_v"
echo "error_pct_fs = $&error_pct_fs"
.endc
.end
