* rousha ota and bias characterisation, hold and sampling loops
* ---------------------------------------------------------------
* ota_ac.sp  ota and bias characterisation at one corner
* ---------------------------------------------------------------
* Models, .temp and vdd come from the corner header put in front.
* Two copies of bias and op-amp: xotah in the hold configuration and
* xotas in unity feedback for sampling and open-loop gain. Loops are
* broken at the op-amp gates by Tian probes (two AC runs each).
* cmfb is driven by bcmh and bcms as vbn + kcm*(output common mode - vcm).
* The first operating point has kcm = 0, cmfb tied to vbn. The loops are
* then taken with kcm = 1, the steady state of the switched-capacitor
* CMFB, because with cmfb tied the common-mode loop is open and the output
* common mode moves by about 100 mV per mV of sink balance error.

.include design/ota.spice
.include design/bias.spice

.param vcm=1.5

* ---------------------------------------------------------------- supplies and references
vddh     avddh   0       {vdd}
vdds     avdds   0       {vdd}
irefh    avddh   irefh   20u
irefs    avdds   irefs   20u
vkcm     kcm     0       0

* ---------------------------------------------------------------- hold configuration
xbiash   irefh vbph vbpch vbnh vbnch avddh 0                           bias
xotah    gph gnh outph outnh cmfbh vbph vbpch vbnh vbnch avddh 0       ota
bcmh     cmfbh   0       v=v(vbnh)+v(kcm)*((v(outph)+v(outnh))/2-{vcm})
vprph    gnh     sumnh   0       ac 1
iprph    0       gnh     0       ac 0
vprnh    gph     sumph   0       ac 1 180
iprnh    0       gph     0       ac 0 180
cfph     outph   sumnh   3p
cfnh     outnh   sumph   3p
rdph     outph   sumnh   1g
rdnh     outnh   sumph   1g
csnh     sumnh   0       3.8p
csph     sumph   0       3.8p
clph     outph   0       2.7p    ; 2.5 pF load and the 0.2 pF cmfb sense capacitor
clnh     outnh   0       2.7p

* ---------------------------------------------------------------- sampling configuration
xbiass   irefs vbps vbpcs vbns vbncs avdds 0                           bias
xotas    gps gns outps outns cmfbs vbps vbpcs vbns vbncs avdds 0       ota
bcms     cmfbs   0       v=v(vbns)+v(kcm)*((v(outps)+v(outns))/2-{vcm})
vofp     outps   ofp     0
vofn     outns   ofn     0
rfp      ofp     sumns   100
rfn      ofn     sumps   100
vprps    gns     sumns   0       ac 0
iprps    0       gns     0       ac 0
vprns    gps     sumps   0       ac 0 180
iprns    0       gps     0       ac 0 180
csns     sumns   0       6.8p
csps     sumps   0       6.8p
clps     outps   0       0.3p
clns     outns   0       0.3p

.control
set num_threads=1

* ---------------------------------------------------------------- cmfb tied to vbn
op
let out_cm_v = (v(outph)+v(outnh))/2
echo "out_cm_v = $&out_cm_v"

* ---------------------------------------------------------------- cmfb following the output
alter vkcm dc=1
op
let out_cm_cmfb_v = (v(outph)+v(outnh))/2
let cmfb_err_mv = 1000*(v(cmfbh)-v(vbnh))
let idd_ma = -1000*i(vddh)
let itail_ua = 1e6*abs(@n.xotah.xtail.nsg13_hv_pmos[ids])
let iload_ua = 1e6*abs(@n.xotah.xpsp.nsg13_hv_pmos[ids])
let isink_ua = 1e6*(@n.xotah.xsbp.nsg13_hv_nmos[ids]+@n.xotah.xscp.nsg13_hv_nmos[ids])
let ibias_ua = 1000*idd_ma-itail_ua-2*iload_ua
let gm_ms = 1000*@n.xotah.xinp.nsg13_hv_pmos[gm]
let gm_sink_ms = 1000*(@n.xotah.xsbp.nsg13_hv_nmos[gm]+@n.xotah.xscp.nsg13_hv_nmos[gm])
let gm_load_ms = 1000*@n.xotah.xpsp.nsg13_hv_pmos[gm]
let noise_excess = 1+(gm_sink_ms+gm_load_ms)/gm_ms
let cin_pf = 1e12*@n.xotah.xinp.nsg13_hv_pmos[cgg]
let cmfb_gate_pf = 2e12*@n.xotah.xscp.nsg13_hv_nmos[cgg]
let tail_margin_v = @n.xotah.xtail.nsg13_hv_pmos[vsat]
let load_margin_v = @n.xotah.xpsp.nsg13_hv_pmos[vsat]
let sink_margin_v = @n.xotah.xsbp.nsg13_hv_nmos[vsat]
let ncasc_margin_1v0 = @n.xotah.xncp.nsg13_hv_nmos[vsat]-(v(outph)-1.0)
let pcasc_margin_2v0 = @n.xotah.xpcp.nsg13_hv_pmos[vsat]-(2.0-v(outph))
echo "out_cm_cmfb_v = $&out_cm_cmfb_v"
echo "cmfb_err_mv = $&cmfb_err_mv"
echo "idd_ma = $&idd_ma"
echo "itail_ua = $&itail_ua"
echo "iload_ua = $&iload_ua"
echo "isink_ua = $&isink_ua"
echo "ibias_ua = $&ibias_ua"
echo "gm_ms = $&gm_ms"
echo "noise_excess = $&noise_excess"
echo "cin_pf = $&cin_pf"
echo "cmfb_gate_pf = $&cmfb_gate_pf"
echo "tail_margin_v = $&tail_margin_v"
echo "load_margin_v = $&load_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "ncasc_margin_1v0 = $&ncasc_margin_1v0"
echo "pcasc_margin_2v0 = $&pcasc_margin_2v0"
echo "vbp_v = $&v(vbph)"
echo "vbpc_v = $&v(vbpch)"
echo "vbn_v = $&v(vbnh)"
echo "vbnc_v = $&v(vbnch)"

* ---------------------------------------------------------------- hold loop
ac dec 40 10 10g
set run1 = $curplot
alter vprph acmag=0
alter vprnh acmag=0
alter iprph acmag=1
alter iprnh acmag=1
ac dec 40 10 10g
set run2 = $curplot
let vx1 = {$run1}.v(gnh)
let ix1 = {$run1}.i(vprph)
let vx2 = {$run2}.v(gnh)
let ix2 = {$run2}.i(vprph)
let th = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let thdb = db(th)
let thph = 180/pi*cph(th)
meas ac ugfh when thdb=0
meas ac phh find thph when thdb=0
let ugf_mhz = ugfh/1e6
let pm_deg = 180+phh
let tau_ns = 1e9/(2*pi*ugfh)
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "tau_ns = $&tau_ns"

* ---------------------------------------------------------------- sampling loop
alter iprph acmag=0
alter iprnh acmag=0
alter vprps acmag=1
alter vprns acmag=1
ac dec 40 10 10g
set run3 = $curplot
alter vprps acmag=0
alter vprns acmag=0
alter iprps acmag=1
alter iprns acmag=1
ac dec 40 10 10g
set run4 = $curplot
let vx1 = {$run3}.v(gns)
let ix1 = {$run3}.i(vprps)
let vx2 = {$run4}.v(gns)
let ix2 = {$run4}.i(vprps)
let ts = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
meas ac dcg find tsdb at=100
meas ac ugfs when tsdb=0
meas ac phs find tsph when tsdb=0
let dc_gain_db = dcg
let ugf_sample_mhz = ugfs/1e6
let pm_sample_deg = 180+phs
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_sample_mhz = $&ugf_sample_mhz"
echo "pm_sample_deg = $&pm_sample_deg"

* ---------------------------------------------------------------- gain at the swing ends
alter vofp dc=0.5
alter vofn dc=-0.5
alter iprps acmag=0
alter iprns acmag=0
alter vprps acmag=1
alter vprns acmag=1
ac dec 5 10 1k
set run5 = $curplot
alter vprps acmag=0
alter vprns acmag=0
alter iprps acmag=1
alter iprns acmag=1
ac dec 5 10 1k
set run6 = $curplot
let vx1 = {$run5}.v(gns)
let ix1 = {$run5}.i(vprps)
let vx2 = {$run6}.v(gns)
let ix2 = {$run6}.i(vprps)
let tw = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let twdb = db(tw)
meas ac gain_swing_db find twdb at=100
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
