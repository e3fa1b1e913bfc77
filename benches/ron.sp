* S1 on-resistance across the input swing, through the sampler netlist
* ---------------------------------------------------------------
* ron.sp  S1 even-part resistance bump times Cs
* ---------------------------------------------------------------
.include design/sampler.spice
.param vcm=1.5
.csparam vcmlevel={vcm}

* ---------------------------------------------------------------- supply and references
vdd    avdd  0     {vdd}
vvcm   vcmsrc 0    {vcm}
rvcm   vcmsrc vcm  100

* ---------------------------------------------------------------- inputs, 50 ohm sources
vsp    srcp  0     dc {vcm} ac 1
rsp    srcp  inp   50
vsn    srcn  0     dc {vcm}
rsn    srcn  inn   50

* ---------------------------------------------------------------- phases held in sampling
* S1, S2 and S3 closed, S4 and S5 open
vp2    gp2   0     {vdd}
rp2    gp2   p2    50
vp2b   gp2b  0     0
rp2b   gp2b  p2b   50
vp2e   gp2e  0     {vdd}
rp2e   gp2e  p2e   50
vp2eb  gp2eb 0     0
rp2eb  gp2eb p2eb  50
vp1    gp1   0     0
rp1    gp1   p1    50
vp1b   gp1b  0     {vdd}
rp1b   gp1b  p1b   50

* ---------------------------------------------------------------- op-amp outputs held at vcm
vop    opsrc 0     {vcm}
rop    opsrc outp  100
von    onsrc 0     {vcm}
ron    onsrc outn  100

xs     inp inn sump sumn outp outn csp csn vcm p1 p1b p2 p2b p2e p2eb avdd 0 sampler

.control
set num_threads=1
let points = 51
let level  = 1.0 + 0.02*vector(points)
let rs1    = vector(points)
let cs     = vector(points)
let f      = 1e6
let k      = 0
while k < points
  let plus  = level[k]
  let minus = 2*vcmlevel - level[k]
  alter @vsp[dc] = plus
  alter @vsn[dc] = minus
  ac lin 1 1e6 1e6
  let iin   = (v(srcp) - v(inp))/50
  let zs1   = (v(inp) - v(csp))/iin
  let zcs   = (v(csp) - v(sumn))/iin
  let rs1[k] = real(zs1)
  let cs[k]  = -1/(2*pi*f*imag(zcs))
  let k = k + 1
end

* even part about vcm: the odd part only moves the common mode
let half  = 26
let even  = vector(half)
let j = 0
while j < half
  let even[j] = (rs1[25 + j] + rs1[25 - j])/2
  let j = j + 1
end
let s1_r_low_ohm     = rs1[0]
let s1_r_mid_ohm     = rs1[25]
let s1_r_high_ohm    = rs1[50]
let s1_dr_even_ohm   = vecmax(even) - vecmin(even)
let cs_pf            = cs[25]*1e12
let s1_dr_cs_ohm_pf  = s1_dr_even_ohm*cs_pf
echo "s1_r_low_ohm = $&s1_r_low_ohm"
echo "s1_r_mid_ohm = $&s1_r_mid_ohm"
echo "s1_r_high_ohm = $&s1_r_high_ohm"
echo "s1_dr_even_ohm = $&s1_dr_even_ohm"
echo "cs_pf = $&cs_pf"
echo "s1_dr_cs_ohm_pf = $&s1_dr_cs_ohm_pf"
.endc
.end
