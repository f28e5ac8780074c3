Galtone tuning replica alone: decision threshold error from the OTA's and the comparator's offsets, with and without the chop
* galtone_tune on the filter's bias (galtone_fbias from the 5 uA reference), its pins driven as
* galtone_ctrl drives them: tune_enable rises, tune_reset high for 64 + 8 clocks of 50 ns,
* tune_integrate high for N = 128 clocks with tune_chop rising at N/2, then 4 clocks of hold.
* The trial code is the one nearest the replica's boundary at the corner (found from a first
* trial at code 16 with the bank's fixed part, 26.6 units), so the integrated voltage sits near
* the reference.
*
* The error is read as the comparator decides it, in percent of the reference a Vt, which is
* delta-tau over tau, so percent of f0:
*   err = ((vbank - vbank0) - vcmp) / vref
* vbank: the bank's held voltage in the drive under test; vbank0: the same without any offset,
* the mean of that drive and its mirror (the chop's two halves in the other order; with the chop
* held low, the mirror holds it high, which swaps Vt and the bank for the whole window), since the
* OTA offset's charge changes sign between them and the rest does not; vcmp: the comparator's own
* threshold, the bank voltage at which tune_out flips, found by stretching the window.
* Printed: offset_chop_pct (the product's drive), offset_nochop_pct (tune_chop held low), and the
* parts: ota_chop_pct, ota_nochop_pct, cmp_pct, with vt_mv, vref_mv, vbank_mv, a_ratio and code.
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_fbias.spice
.include ../circuits/galtone_cmfb.spice
.include ../circuits/galtone_capswitch.spice
.include ../circuits/galtone_tune.spice

* the drive: code, window tw, chop level in the first (h1) and second (h2) half, 0 or 1
.param code=16 tw=6.4u h1=0 h2=1
.param ten=50n t0={ten+72*50n}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias

* CONTROLLER PINS
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*floor(code/16)}
Ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Vrst rst 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {t0} {vdd} {t0+1n} 0)
Vint int 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+tw} {vdd} {t0+tw+1n} 0)
Vchp chp 0 pwl(0 0 {t0-200n} 0 {t0-199n} {vdd*h1} {t0+tw/2} {vdd*h1} {t0+tw/2+1n} {vdd*h2}
+ {t0+tw} {vdd*h2} {t0+tw+1n} 0)

Xdut vbn vcm c0 c1 c2 c3 c4 en rst int chp out vdd 0 galtone_tune

* Gear integration at a tenth of the default tolerance, as a netlist option so that every reset
* keeps it: the comparator's floating gates hold the auto-zero's charge for 6.6 us, and
* trapezoidal steps at the default tolerance move that charge by several tenths of a millivolt.
.option method=gear reltol=1e-4

.control
set num_threads=1
* Vectors that outlive a run are kept in the const plot, which is made current after each run.
setplot const
let t0 = 50n + 72*50n
let fixed = 26.6
let vref = 0
let vt = 0
let v16 = 0
let vhalf = 0
let vc1 = 0
let vc2 = 0
let vl = 0
let vh = 0
let vs = 0
let os = 0

* code nearest the boundary, from a trial at code 16
alterparam code=16
reset
tran 2n 10.3u
let vbv = v(xdut.ba) - v(xdut.bb)
let vrv = v(xdut.refp) - v(xdut.refn)
let vtv = v(xdut.vtp) - v(xdut.vtn)
meas tran vr find vrv at=10.0u > /dev/null
meas tran vtm find vtv at=10.0u > /dev/null
meas tran v16 find vbv at=10.2u > /dev/null
meas tran vddm find v(vdd) at=10.0u > /dev/null
let const.vref = vr
let const.vt = vtm
let const.v16 = v16
let const.vhalf = vddm / 2
setplot const
let code = floor((fixed + 16) * v16 / vref - fixed + 0.5)
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
alterparam code=$&code

* four drives at N = 128
let tr = t0 + 6.4u + 150n
let ts = t0 + 6.4u + 200n
* chopped, as the controller drives it
alterparam h1=0
alterparam h2=1
reset
tran 2n $&ts
let vbv = v(xdut.ba) - v(xdut.bb)
meas tran vj find vbv at=$&const.tr > /dev/null
let const.vc1 = vj
setplot const
* its mirror
alterparam h1=1
alterparam h2=0
reset
tran 2n $&ts
let vbv = v(xdut.ba) - v(xdut.bb)
meas tran vj find vbv at=$&const.tr > /dev/null
let const.vc2 = vj
setplot const
* tune_chop held low
alterparam h1=0
alterparam h2=0
reset
tran 2n $&ts
let vbv = v(xdut.ba) - v(xdut.bb)
meas tran vj find vbv at=$&const.tr > /dev/null
let const.vl = vj
setplot const
* tune_chop held high
alterparam h1=1
alterparam h2=1
reset
tran 2n $&ts
let vbv = v(xdut.ba) - v(xdut.bb)
meas tran vj find vbv at=$&const.tr > /dev/null
let const.vh = vj
setplot const

* comparator threshold: the chopped window stretched until tune_out flips, by bisection within
* a bracket about the window that brings the bank to vref, moved until tune_out differs at its
* ends
alterparam h1=0
alterparam h2=1
let twe = 6.4u * vref / vc1
let tlo = twe * 0.995
let thi = twe * 1.005
let vlo = 0
let vhi = 0
let k = 0
let nb = 0
while k < 10
  let tw = (tlo + thi) / 2
  if k = 0
    let tw = tlo
  end
  if k = 1
    let tw = thi
  end
  let tr = t0 + tw + 150n
  let ts = t0 + tw + 200n
  alterparam tw=$&tw
  reset
  tran 2n $&ts
  let vbv = v(xdut.ba) - v(xdut.bb)
  meas tran vs find vbv at=$&const.tr > /dev/null
  meas tran os find v(out) at=$&const.tr > /dev/null
  let const.vs = vs
  let const.os = os
  setplot const
  if k = 0
    let vlo = vs
    if os > vhalf
      let thi = tlo
      let tlo = tlo * 0.99
      let k = -1
    end
  end
  if k = 1
    let vhi = vs
    if os < vhalf
      let tlo = thi
      let thi = thi * 1.01
      let k = 0
    end
  end
  if k > 1
    if os > vhalf
      let thi = tw
      let vhi = vs
    else
      let tlo = tw
      let vlo = vs
    end
  end
  let k = k + 1
  let nb = nb + 1
  if nb > 16
    let k = 10
  end
end
let vcmp = (vlo + vhi) / 2 - vref

* errors, percent of the reference
let ota_chop_pct = 100 * (vc1 - vc2) / 2 / vref
let ota_nochop_pct = 100 * (vl - vh) / 2 / vref
let cmp_pct = -100 * vcmp / vref
let offset_chop_pct = ota_chop_pct + cmp_pct
let offset_nochop_pct = ota_nochop_pct + cmp_pct
let vt_mv = 1000 * vt
let vref_mv = 1000 * vref
let vbank_mv = 1000 * vc1
let a_ratio = vref / vt
let search_step_pct = 100 * (thi - tlo) / twe
echo "code = $&code"
echo "vt_mv = $&vt_mv"
echo "vref_mv = $&vref_mv"
echo "a_ratio = $&a_ratio"
echo "vbank_mv = $&vbank_mv"
echo "ota_chop_pct = $&ota_chop_pct"
echo "ota_nochop_pct = $&ota_nochop_pct"
echo "cmp_pct = $&cmp_pct"
echo "search_step_pct = $&search_step_pct"
echo "offset_chop_pct = $&offset_chop_pct"
echo "offset_nochop_pct = $&offset_nochop_pct"
.endc
.end
