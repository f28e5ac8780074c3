Galtone tuning replica alone: a five-trial search as galtone_ctrl runs it, supply current, leakage with tune_enable low, and the replica's common-mode loop
* galtone_tune on the filter's bias. Each trial is one transient from the pins' state at power-up:
* tune_enable rises at 50 ns, tune_reset high for 64 + 8 clocks of 50 ns, tune_integrate high for
* N = 128 clocks with tune_chop rising at N/2, 4 clocks of hold; the code pins take the trial code
* (bits kept so far, the trial bit 1, lower bits 0) and the bit is kept when tune_out is high 3
* clocks into the hold.
* Printed: tune_code (the search's result), swing_max_mv (largest held bank voltage over the
* trials), idd_trial_ua (the cell's supply current averaged over a trial's reset, window and hold,
* largest over the trials) and idd_peak_ua (its largest value in them), idd_off_na (tune_enable
* low, operating point), vt_mv and vref_mv, vt_cm_mv (the OTA inputs' common mode less vcm), and
* pm_deg with fc_mhz, the common-mode loop's phase margin and crossover (double injection where
* the CMFB's output meets the load gates, in galtone_tune_core integrating at code 0 and at 31),
* the lower of the two.
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_fbias.spice
.include ../circuits/galtone_cmfb.spice
.include ../circuits/galtone_capswitch.spice
.include ../circuits/galtone_tune.spice

.param ten=50n t0={ten+72*50n}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias

* THE CELL, ITS PINS DRIVEN AS THE CONTROLLER DRIVES THEM
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Vrst rst 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {t0} {vdd} {t0+1n} 0)
Vint int 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+6.4u} {vdd} {t0+6.4u+1n} 0)
Vchp chp 0 pwl(0 0 {t0+3.2u} 0 {t0+3.2u+1n} {vdd} {t0+6.4u} {vdd} {t0+6.4u+1n} 0)
Xdut vbn vcm c0 c1 c2 c3 c4 en rst int chp out vddt 0 galtone_tune

* COMMON-MODE LOOP, OPENED
* galtone_tune_core as the cell holds it while integrating in the first half: the bank on the
* OTA (sw1), the OTA's short and the bank's short open, the inputs at vcm. Its bank nodes carry the
* comparator's input capacitors as 10 fF each (a unit MIM in series with the first stage's gate).
* The loop opens between the CMFB's output (fbl) and the load gates (gl); Vbrl and Ibrl inject
* voltage and current for the two-run loop gain, as in the cmfb bench.
Vlc lc 0 dc 0
Vlcb lcb 0 dc {vdd}
Vlon lon 0 {vdd}
Xloop vcm vcm lba lbb lc lc lc lc lc lcb lcb lcb lcb lcb lon 0 0 lon lon 0 0 lon fbl gl vcm vbn vddl 0
+ galtone_tune_core
Vbrl gl fbl dc 0 ac 0
Ibrl 0 fbl dc 0 ac 0
Cla lba 0 10f
Clb lbb 0 10f

* gear at a tenth of the default tolerance for the comparator's floating gates (tune_offset)
.option method=gear reltol=1e-4

.control
set num_threads=1
setplot const
let t0 = 50n + 72*50n
let tr = t0 + 6.4u + 150n
let ts = t0 + 6.4u + 200n
let tst = t0 - 400n
let decided = 0
let swing = 0
let itrial = 0
let ipeak = 0
let vt = 0
let vref = 0
let vcmoff = 0
let ioff = 0
let vhalf = 0
let vsw = 0
let oj = 0
let ij = 0
let pj = 0
let pm0 = 0

* LEAKAGE: the pins' state at t = 0, tune_enable low
op
let ioffv = -i(vddt)
let const.ioff = ioffv
setplot const

* SEARCH, cap4 first
let bit = 4
while bit >= 0
  let trial = decided + 2^bit
  let b0 = trial - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16)
  alter vc0 dc = $&b0 * 1.8
  alter vc1 dc = $&b1 * 1.8
  alter vc2 dc = $&b2 * 1.8
  alter vc3 dc = $&b3 * 1.8
  alter vc4 dc = $&b4 * 1.8
  tran 2n $&ts
  let vbv = v(xdut.ba) - v(xdut.bb)
  let idd = -i(vddt)
  let vgcm = (v(xdut.vtp) + v(xdut.vtn)) / 2 - v(vcm)
  let vrv = v(xdut.refp) - v(xdut.refn)
  let vtv = v(xdut.vtp) - v(xdut.vtn)
  meas tran vsj find vbv at=$&const.tr > /dev/null
  meas tran ojm find v(out) at=$&const.tr > /dev/null
  meas tran ijm avg idd from=$&const.tst to=$&const.ts > /dev/null
  meas tran pjm max idd from=$&const.tst to=$&const.ts > /dev/null
  meas tran vrj find vrv at=$&const.tr > /dev/null
  meas tran vtj find vtv at=$&const.tr > /dev/null
  meas tran vcj find vgcm at=$&const.tr > /dev/null
  meas tran vdj find v(vdd) at=$&const.tr > /dev/null
  let const.vsw = vsj
  let const.oj = ojm
  let const.ij = ijm
  let const.pj = pjm
  let const.vref = vrj
  let const.vt = vtj
  let const.vcmoff = vcj
  let const.vhalf = vdj / 2
  setplot const
  echo "trial $&trial: bank $&vsw V, tune_out $&oj V"
  if oj > vhalf
    let decided = trial
  end
  if abs(vsw) > swing
    let swing = abs(vsw)
  end
  if ij > itrial
    let itrial = ij
  end
  if pj > ipeak
    let ipeak = pj
  end
  let bit = bit - 1
end

* COMMON-MODE LOOP
* T = (Tv Ti - 1) / (Tv + Ti + 2); the margin is taken against the 1 Hz phase, as cph can start a
* whole turn off zero
let pm0 = 0
let fc0 = 0
let pm31 = 0
let fc31 = 0
alter vlc dc = 0
alter vlcb dc = 1.8
alter vbrl acmag=1
alter ibrl acmag=0
ac dec 40 1 1g
let vx = v(fbl)
let vy = v(gl)
set acv = $curplot
alter vbrl acmag=0
alter ibrl acmag=1
ac dec 40 1 1g
let iv = i(vbrl)
let tv = -{$acv}.vx / {$acv}.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fcj when tdb=0 cross=1 > /dev/null
meas ac phj find tph at=fcj > /dev/null
let const.pm0 = 180 + phj - 360 * floor((tph[0] + 180) / 360)
let const.fc0 = fcj / 1e6
setplot const
alter vlc dc = 1.8
alter vlcb dc = 0
alter vbrl acmag=1
alter ibrl acmag=0
ac dec 40 1 1g
let vx = v(fbl)
let vy = v(gl)
set acv = $curplot
alter vbrl acmag=0
alter ibrl acmag=1
ac dec 40 1 1g
let iv = i(vbrl)
let tv = -{$acv}.vx / {$acv}.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fcj when tdb=0 cross=1 > /dev/null
meas ac phj find tph at=fcj > /dev/null
let const.pm31 = 180 + phj - 360 * floor((tph[0] + 180) / 360)
let const.fc31 = fcj / 1e6
setplot const
let pm_deg = pm0
let fc_mhz = fc0
if pm31 < pm0
  let pm_deg = pm31
  let fc_mhz = fc31
end

let tune_code = decided
let swing_max_mv = 1000 * swing
let idd_trial_ua = 1e6 * itrial
let idd_peak_ua = 1e6 * ipeak
let idd_off_na = 1e9 * ioff
let vt_mv = 1000 * vt
let vref_mv = 1000 * vref
let vt_cm_mv = 1000 * vcmoff
echo "tune_code = $&tune_code"
echo "swing_max_mv = $&swing_max_mv"
echo "idd_trial_ua = $&idd_trial_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "idd_off_na = $&idd_off_na"
echo "vt_mv = $&vt_mv"
echo "vref_mv = $&vref_mv"
echo "vt_cm_mv = $&vt_cm_mv"
echo "pm_code0_deg = $&pm0"
echo "pm_code31_deg = $&pm31"
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
.endc
.end
