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
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- kept charge, read after p1d
.include benches/transfer.spice

* ---------------------------------------------------------------- inputs, 50 ohm sources
* The step starts the sampling phase of the measured sample.
vinp     srcp    0       pwl(0 {vcm - side} {step_at} {vcm - side} {step_at + 0.5n} {vcm + side})
rinp     srcp    inp     50
vinn     srcn    0       pwl(0 {vcm + side} {step_at} {vcm + side} {step_at + 0.5n} {vcm - side})
rinn     srcn    inn     50

.include benches/trim.control

.control
set num_threads=1

* normal hold
save p1n p1nb p1d p1db outp outn readp readn transfer handback
tran 0.05n 360n 0 0.1n
let level = supply/2
let edge  = hold_edge
meas tran normal_at when v(p1n)=$&level fall=$&edge
meas tran normal_plus find v(outp) at=normal_at
meas tran normal_minus find v(outn) at=normal_at
let normal_v = normal_plus - normal_minus
set normal = "$&normal_v"

* first step of each side, from the p1d rise of the measured hold
let joined_at = 0
meas tran joined_at when v(p1d)=$&level rise=$&edge
if joined_at <= 0 | joined_at >= normal_at
  echo "Error: settle, no p1d rise ahead of the measured p1n fall"
  quit 1
end
meas tran first_low_plus min v(outp) from=$&joined_at to=$&normal_at
meas tran first_high_plus max v(outp) from=$&joined_at to=$&normal_at
meas tran first_low_minus min v(outn) from=$&joined_at to=$&normal_at
meas tran first_high_minus max v(outn) from=$&joined_at to=$&normal_at
let first_plus_v = normal_plus - first_low_plus
if first_high_plus - normal_plus > first_plus_v
  let first_plus_v = first_high_plus - normal_plus
end
let first_minus_v = first_high_minus - normal_minus
if normal_minus - first_low_minus > first_minus_v
  let first_minus_v = normal_minus - first_low_minus
end
set first_plus = "$&first_plus_v"
set first_minus = "$&first_minus_v"

* The kept charge is read on the transfer phase, after the p1n-to-p1d
* window has been checked.
let kept_low   = 0.1*supply
let kept_high  = 0.9*supply
let kept_from  = normal_at - 0.25n
let before     = edge - 1
meas tran previous_at when v(p1n)=$&level fall=$&before
let quarter = (normal_at - previous_at)/4
meas tran sampled_n   when v(p1n)=$&kept_low   fall=1 from=$&kept_from
meas tran sampled_nb  when v(p1nb)=$&kept_high rise=1 from=$&kept_from
meas tran released_d  when v(p1d)=$&kept_high  fall=1 from=$&kept_from
meas tran released_db when v(p1db)=$&kept_low  rise=1 from=$&kept_from
let sampled  = sampled_n
if sampled_nb > sampled
  let sampled = sampled_nb
end
let released = released_d
if released_db < released
  let released = released_db
end
let latest = sampled
if released_d > latest
  let latest = released_d
end
if released_db > latest
  let latest = released_db
end
if latest - normal_at > quarter
  echo "Error: settle, a next-stage edge comes more than a quarter period after the p1n edge at $&normal_at s"
  quit 1
end
let kept_window_ps = 1e12*(released - sampled)

let conducting = (v(p1n) gt kept_low) + (v(p1nb) lt kept_high) + (v(p1d) gt kept_low) + (v(p1db) lt kept_high)
let closed     = (v(transfer) gt 0.1) + (v(handback) gt 0.1)
let clash      = vecmax(conducting*closed)
if clash > 0
  echo "Error: settle, the transfer phase closes while a next-stage switch conducts"
  quit 1
end
meas tran read_at   when v(transfer)=0.9 fall=1 from=$&normal_at
meas tran next_hold when v(p1n)=$&kept_low rise=1 from=$&normal_at
if read_at >= next_hold
  echo "Error: settle, no transfer read between the p1n edge at $&normal_at s and the next hold"
  quit 1
end
meas tran read_plus  find v(readp) at=read_at
meas tran read_minus find v(readn) at=read_at
let kept_v = read_plus - read_minus
set kept = "$&kept_v"
set window = "$&kept_window_ps"

* tenfold hold, same input timing relative to the clock
* The trimmed tie is set again, because reset rebuilds the circuit. It is
* kept as a vector, because the string $tie holds six digits and the
* output common mode moves by about 2.8 mV for each uV of tie. The
* operating point does not depend on the clock timing, so it still
* holds, and it is checked as the trim checks its own.
let tie_kept = @vtie[dc]
alterparam clock_high = 249.5n
alterparam clock_period = 275n
reset
alter @vtie[dc] = tie_kept
op
let op_cm_error_long_mv = 1000*((v(outp) + v(outn))/2 - vcmlevel)
if length(op_cm_error_long_mv) > 1
  echo "Error: settle, the .op of the tenfold hold failed"
  quit 1
end
if abs(op_cm_error_long_mv) > 1
  echo "Error: settle, the tenfold hold's .op output common mode is $&op_cm_error_long_mv mV from vcm"
  quit 1
end
set long_cm = "$&op_cm_error_long_mv"

save p1n p1nb p1d p1db outp outn readp readn transfer handback
* The long hold needs no 0.1 ns step cap, only its end value.
tran 0.05n 2.2u 0 0.5n
let level = supply/2
let edge  = hold_edge
meas tran settled_at when v(p1n)=$&level fall=$&edge
meas tran settled_plus find v(outp) at=settled_at
meas tran settled_minus find v(outn) at=settled_at
let settled_v = settled_plus - settled_minus

let kept_low   = 0.1*supply
let kept_high  = 0.9*supply
let kept_from  = settled_at - 0.25n
let before     = edge - 1
meas tran previous_at when v(p1n)=$&level fall=$&before
let quarter = (settled_at - previous_at)/4
meas tran sampled_n   when v(p1n)=$&kept_low   fall=1 from=$&kept_from
meas tran sampled_nb  when v(p1nb)=$&kept_high rise=1 from=$&kept_from
meas tran released_d  when v(p1d)=$&kept_high  fall=1 from=$&kept_from
meas tran released_db when v(p1db)=$&kept_low  rise=1 from=$&kept_from
let sampled  = sampled_n
if sampled_nb > sampled
  let sampled = sampled_nb
end
let released = released_d
if released_db < released
  let released = released_db
end
let latest = sampled
if released_d > latest
  let latest = released_d
end
if released_db > latest
  let latest = released_db
end
if latest - settled_at > quarter
  echo "Error: settle, a next-stage edge comes more than a quarter period after the p1n edge at $&settled_at s"
  quit 1
end
let settled_window_ps = 1e12*(released - sampled)

let conducting = (v(p1n) gt kept_low) + (v(p1nb) lt kept_high) + (v(p1d) gt kept_low) + (v(p1db) lt kept_high)
let closed     = (v(transfer) gt 0.1) + (v(handback) gt 0.1)
let clash      = vecmax(conducting*closed)
if clash > 0
  echo "Error: settle, the transfer phase closes while a next-stage switch conducts"
  quit 1
end
meas tran read_at   when v(transfer)=0.9 fall=1 from=$&settled_at
meas tran next_hold when v(p1n)=$&kept_low rise=1 from=$&settled_at
if read_at >= next_hold
  echo "Error: settle, no transfer read between the p1n edge at $&settled_at s and the next hold"
  quit 1
end
meas tran read_plus  find v(readp) at=read_at
meas tran read_minus find v(readn) at=read_at
let settled_kept_v = read_plus - read_minus

* figures of the kept charge, the SHA output at the p1n edge beside them
let held_v = $kept
let held_out_v = $normal
let settled_diff_v = settled_kept_v
let settled_out_v = settled_v
let error_pct_fs = 100*abs(held_v - settled_kept_v)/2
let out_error_pct_fs = 100*abs(held_out_v - settled_v)/2
let kept_error_mv = 1000*abs(held_v - held_out_v)
let kept_window_ps = $window
if kept_window_ps > settled_window_ps
  let kept_window_ps = settled_window_ps
end

* An empty window leaves no instant at which the kept charge stands
* alone, so the run gives figures that fail their rows.
if kept_window_ps <= 0
  echo "settle: the input switches open before the sampling switches"
  let error_pct_fs = 100
  let kept_error_mv = 1000
end
let first_step_plus_v = $first_plus
let first_step_minus_v = $first_minus
let first_step_v = first_step_plus_v
if first_step_minus_v < first_step_v
  let first_step_v = first_step_minus_v
end
let op_cm_error_long_mv = $long_cm
echo "held_v = $&held_v"
echo "held_out_v = $&held_out_v"
echo "settled_diff_v = $&settled_diff_v"
echo "settled_out_v = $&settled_out_v"
echo "error_pct_fs = $&error_pct_fs"
echo "out_error_pct_fs = $&out_error_pct_fs"
echo "kept_error_mv = $&kept_error_mv"
echo "kept_window_ps = $&kept_window_ps"
echo "first_step_plus_v = $&first_step_plus_v"
echo "first_step_minus_v = $&first_step_minus_v"
echo "first_step_v = $&first_step_v"
echo "op_cm_error_long_mv = $&op_cm_error_long_mv"
.endc
.end
