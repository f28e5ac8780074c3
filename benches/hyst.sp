Galtone hysteresis comparator: window widths at the three settings
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_limstage.spice
.include ../circuits/galtone_comp.spice

* SUPPLY AND BIAS
* ib_pre and ib_filt stand in for the ib_comp of the second and third comparator.
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Xbias iref ibc75 ibc100 iblim ibc45 vdd 0 galtone_bias
* the limiter's bias diode
XMD iblim iblim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRIANGLE
* +-80 mV differential at the last limiter stage's gates, centred on the limiter's coupling bias.
Vcm cm 0 {0.6*vdd}
Vtp gp cm pwl(0 -40m 100u 40m 200u -40m)
Vtn gn cm pwl(0 40m 100u -40m 200u 40m)

* DRIVERS AND COMPARATORS
* One last limiter stage for each comparator, so each sees the limiter's load resistance and common mode.
Xd45 gp gn p45 n45 iblim vdd 0 galtone_limstage
Xd75 gp gn p75 n75 iblim vdd 0 galtone_limstage
Xd100 gp gn p100 n100 iblim vdd 0 galtone_limstage
Xc45 p45 n45 out45 0 0 ibc45 vdd 0 galtone_comp
Xc75 p75 n75 out75 vdd 0 ibc75 vdd 0 galtone_comp
Xc100 p100 n100 out100 0 vdd ibc100 vdd 0 galtone_comp

* loads
Cwp45 p45 0 10f
Cwn45 n45 0 10f
Cwp75 p75 0 10f
Cwn75 n75 0 10f
Cwp100 p100 0 10f
Cwn100 n100 0 10f
Cout45 out45 0 50f
Cout75 out75 0 50f
Cout100 out100 0 50f

.option klu
.control
set num_threads=1
save v(vdd) v(p45) v(n45) v(out45) v(p75) v(n75) v(out75) v(p100) v(n100) v(out100)
tran 20n 200u 0 50n

* SWITCHING INSTANTS
* Take each instant where out leaves its rail (10% or 90% of vdd): by mid-swing the feedback already
* pulls the driver's outputs, which read the 100 mV setting 19 mV wider.
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let half = v(vdd)[0] / 2
let in45 = v(p45) - v(n45)
let in75 = v(p75) - v(n75)
let in100 = v(p100) - v(n100)
meas tran up45 find in45 when v(out45)=low rise=1 > /dev/null
meas tran down45 find in45 when v(out45)=high fall=1 > /dev/null
meas tran up75 find in75 when v(out75)=low rise=1 > /dev/null
meas tran down75 find in75 when v(out75)=high fall=1 > /dev/null
meas tran up100 find in100 when v(out100)=low rise=1 > /dev/null
meas tran down100 find in100 when v(out100)=high fall=1 > /dev/null

* chatter: each output crosses vdd/2 exactly twice in the period
let n = length(v(out45))
let above45 = v(out45) gt half
let above75 = v(out75) gt half
let above100 = v(out100) gt half
let crossings45 = mean(abs(above45[1,n-1] - above45[0,n-2])) * (n - 1)
let crossings75 = mean(abs(above75[1,n-1] - above75[0,n-2])) * (n - 1)
let crossings100 = mean(abs(above100[1,n-1] - above100[0,n-2])) * (n - 1)

* WIDTHS
* A failed measure leaves no vector under its own name, so a missing instant prints no width.
if length(up45) > 0 and length(down45) > 0 and crossings45 < 2.5
  let width45_mv = (up45 - down45) * 1000
  echo "width45_mv = $&width45_mv"
else
  echo "hyst: the 45 mV comparator did not switch cleanly once each way"
end
if length(up75) > 0 and length(down75) > 0 and crossings75 < 2.5
  let width75_mv = (up75 - down75) * 1000
  echo "width75_mv = $&width75_mv"
else
  echo "hyst: the 75 mV comparator did not switch cleanly once each way"
end
if length(up100) > 0 and length(down100) > 0 and crossings100 < 2.5
  let width100_mv = (up100 - down100) * 1000
  echo "width100_mv = $&width100_mv"
else
  echo "hyst: the 100 mV comparator did not switch cleanly once each way"
end
.endc
.end
