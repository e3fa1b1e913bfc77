rousha clock generator testbench
* ---------------------------------------------------------------
* clock.sp  testbench for the non-overlapping clock generator
* ---------------------------------------------------------------

.include design/clkgen.spice
.csparam vmid = {vdd/2}

* supply and clock
vsupply  avdd    0    {vdd}
vclock   source  0    pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rsource  source  clk  50

x1 clk p1 p1b p2 p2b p2e p2eb p1n p1nb avdd 0 clkgen

* switch gate loads
cp2     p2     0  0.5p
cp2b    p2b    0  1p
cp2e    p2e    0  0.15p
cp2eb   p2eb   0  0.15p
cp1     p1     0  0.3p
cp1b    p1b    0  0.5p
cp1n    p1n    0  0.05p
cp1nb   p1nb   0  0.08p

* Start the loops in the sampling phase. Without this the operating point
* of the cross-coupled gates can fail to converge (seen at ss_3v0_m40).
.nodeset v(x1.s0)={vdd} v(x1.h0)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 5p 210n 0 20p

* edge times
* Every time is preset to zero first, because a failed measurement keeps
* the old value. A zero left over marks the run as failed below.
let t_s3_rise    = 0
meas tran t_s3_rise    when v(x1.s3)=vmid rise=1 from=104n
let t_s4_fall    = 0
meas tran t_s4_fall    when v(x1.s4)=vmid fall=1 from=104n
let t_s3_fall    = 0
meas tran t_s3_fall    when v(x1.s3)=vmid fall=1 from=104n
let t_s4_rise    = 0
meas tran t_s4_rise    when v(x1.s4)=vmid rise=1 from=104n
let t_p2e_rise   = 0
meas tran t_p2e_rise   when v(p2e)=vmid rise=1 from=104n
let t_p2e_fall   = 0
meas tran t_p2e_fall   when v(p2e)=vmid fall=1 from=104n
let t_p2eb_rise  = 0
meas tran t_p2eb_rise  when v(p2eb)=vmid rise=1 from=104n
let t_p2eb_fall  = 0
meas tran t_p2eb_fall  when v(p2eb)=vmid fall=1 from=104n
let t_p2_rise    = 0
meas tran t_p2_rise    when v(p2)=vmid rise=1 from=104n
let t_p2_fall    = 0
meas tran t_p2_fall    when v(p2)=vmid fall=1 from=104n
let t_p2b_rise   = 0
meas tran t_p2b_rise   when v(p2b)=vmid rise=1 from=104n
let t_p2b_fall   = 0
meas tran t_p2b_fall   when v(p2b)=vmid fall=1 from=104n
let t_p1n_rise   = 0
meas tran t_p1n_rise   when v(p1n)=vmid rise=1 from=104n
let t_p1n_fall   = 0
meas tran t_p1n_fall   when v(p1n)=vmid fall=1 from=104n
let t_p1nb_rise  = 0
meas tran t_p1nb_rise  when v(p1nb)=vmid rise=1 from=104n
let t_p1nb_fall  = 0
meas tran t_p1nb_fall  when v(p1nb)=vmid fall=1 from=104n
let t_p1_rise    = 0
meas tran t_p1_rise    when v(p1)=vmid rise=1 from=104n
let t_p1_fall    = 0
meas tran t_p1_fall    when v(p1)=vmid fall=1 from=104n
let t_p1b_rise   = 0
meas tran t_p1b_rise   when v(p1b)=vmid rise=1 from=104n
let t_p1b_fall   = 0
meas tran t_p1b_fall   when v(p1b)=vmid fall=1 from=104n
let iavg = 1
meas tran iavg avg i(vsupply) from=100n to=200n

* validity
let valid = iavg lt 0
let valid = valid and (t_s3_rise gt 104n)
let valid = valid and (t_s4_fall gt 104n)
let valid = valid and (t_s3_fall gt 104n)
let valid = valid and (t_s4_rise gt 104n)
let valid = valid and (t_p2e_rise gt 104n)
let valid = valid and (t_p2e_fall gt 104n)
let valid = valid and (t_p2eb_rise gt 104n)
let valid = valid and (t_p2eb_fall gt 104n)
let valid = valid and (t_p2_rise gt 104n)
let valid = valid and (t_p2_fall gt 104n)
let valid = valid and (t_p2b_rise gt 104n)
let valid = valid and (t_p2b_fall gt 104n)
let valid = valid and (t_p1n_rise gt 104n)
let valid = valid and (t_p1n_fall gt 104n)
let valid = valid and (t_p1nb_rise gt 104n)
let valid = valid and (t_p1nb_fall gt 104n)
let valid = valid and (t_p1_rise gt 104n)
let valid = valid and (t_p1_fall gt 104n)
let valid = valid and (t_p1b_rise gt 104n)
let valid = valid and (t_p1b_fall gt 104n)

* figures
let gate_delay_ps     = 1e12 * (t_s4_fall - t_s3_rise + t_s4_rise - t_s3_fall) / 2
let p2e_advance_ns    = 1e9 * (t_p2_fall - t_p2e_fall)
let p2e_advance_gates = 1e3 * p2e_advance_ns / gate_delay_ps
let p1n_advance_ns    = 1e9 * (t_p1_fall - t_p1n_fall)
let p1n_advance_gates = 1e3 * p1n_advance_ns / gate_delay_ps
let skew_p2_ps        = 1e12 * max(abs(t_p2_rise - t_p2b_fall), abs(t_p2_fall - t_p2b_rise))
let skew_p1_ps        = 1e12 * max(abs(t_p1_rise - t_p1b_fall), abs(t_p1_fall - t_p1b_rise))
let skew_p1n_ps       = 1e12 * max(abs(t_p1n_rise - t_p1nb_fall), abs(t_p1n_fall - t_p1nb_rise))
let skew_p2e_ps       = 1e12 * max(abs(t_p2e_rise - t_p2eb_fall), abs(t_p2e_fall - t_p2eb_rise))
let gap_p2e           = t_p2e_rise - t_p1_fall
let gap_p2            = t_p2_rise - t_p1_fall
let gap_p1n           = t_p1n_rise - t_p2_fall
let gap_p1            = t_p1_rise - t_p2_fall
let nonoverlap_ns     = 1e9 * min(min(gap_p2e, gap_p2), min(gap_p1n, gap_p1))
let hold_window_ns    = 1e9 * (t_p1n_fall - t_p1_rise)
let idd_ma            = -1e3 * iavg

* Failed runs print values that miss every limit.
if valid = 0
  echo "error: an edge or the supply current was not measured"
  let gate_delay_ps     = -1
  let p2e_advance_ns    = -1
  let p2e_advance_gates = -1
  let p1n_advance_ns    = -1
  let p1n_advance_gates = -1
  let skew_p2_ps        = 9999
  let skew_p1_ps        = 9999
  let skew_p1n_ps       = 9999
  let skew_p2e_ps       = 9999
  let nonoverlap_ns     = -1
  let hold_window_ns    = -1
  let idd_ma            = 9999
end

* report
echo "gate_delay_ps = $&gate_delay_ps"
echo "p2e_advance_ns = $&p2e_advance_ns"
echo "p2e_advance_gates = $&p2e_advance_gates"
echo "p1n_advance_ns = $&p1n_advance_ns"
echo "p1n_advance_gates = $&p1n_advance_gates"
echo "skew_p2_ps = $&skew_p2_ps"
echo "skew_p1_ps = $&skew_p1_ps"
echo "skew_p1n_ps = $&skew_p1n_ps"
echo "skew_p2e_ps = $&skew_p2e_ps"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "hold_window_ns = $&hold_window_ns"
echo "idd_ma = $&idd_ma"
.endc

.end
