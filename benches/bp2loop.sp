Galtone drawn section BP2: phase margin of its two CMFB loops, each opened at its pins
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_fbias.spice
.include ../circuits/galtone_ota.spice
.include ../circuits/galtone_ota_in.spice
.include ../circuits/galtone_ota_wide.spice
.include ../circuits/galtone_cmfb.spice
.include ../circuits/galtone_capswitch.spice
.include ../circuits/galtone_bp1.spice
.include ../circuits/galtone_bp2.spice
.include ../circuits/galtone_lp.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias

* code 10000
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* SOURCE: BP1, as in galtone_filter, its input held at vcm
Xbp1 vcm vcm s1p s1n c0 c1 c2 c3 c4 vcm vbn b1g1 b1g1 b1g2 b1g2 vdd 0 galtone_bp1

* SECTION UNDER TEST
* Node 1's loop opens between fb1 (CMFB output) and g1 (load gates), node 2's between fb2 and g2.
* Vbr and Ibr inject voltage and current for the two-run loop gain; at DC and while the other
* loop is measured they are a short and an open.
Xbp2 s1p s1n s2p s2n c0 c1 c2 c3 c4 vcm vbn fb1 g1 fb2 g2 vdd 0 galtone_bp2
Vbr1 g1 fb1 dc 0 ac 0
Ibr1 0 fb1 dc 0 ac 0
Vbr2 g2 fb2 dc 0 ac 0
Ibr2 0 fb2 dc 0 ac 0

* LOAD: the LP, whose input OTA hangs on BP2's outputs
Xlp s2p s2n s3p s3n c0 c1 c2 c3 c4 vcm vbn lpg1 lpg1 lpg2 lpg2 vdd 0 galtone_lp

* wire loads between sections, as in galtone_filter
Cw1 s1p 0 10f
Cw2 s1n 0 10f
Cw3 s2p 0 10f
Cw4 s2n 0 10f
Cw5 s3p 0 10f
Cw6 s3n 0 10f

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
op
let err1 = ((v(s2p) + v(s2n)) / 2 - v(vcm)) * 1000
let err2 = ((v(xbp2.n2p) + v(xbp2.n2n)) / 2 - v(vcm)) * 1000
let vcm_error_mv = err1
if abs(err2) > abs(err1)
  let vcm_error_mv = err2
end
let g1_v = v(g1)
let g2_v = v(g2)
echo "vcm_error_mv = $&vcm_error_mv"
echo "g1_v = $&g1_v"
echo "g2_v = $&g2_v"

* LOOP GAIN
* Middlebrook double injection, a voltage run and a current run a loop:
* T = (Tv Ti - 1) / (Tv + Ti + 2). cph can start a whole turn off zero, so the margin is
* taken against the 1 Hz phase.
alter Vbr1 acmag=1
ac dec 40 1 1g
let vx = v(fb1)
let vy = v(g1)
alter Vbr1 acmag=0
alter Ibr1 acmag=1
ac dec 40 1 1g
let iv = i(vbr1)
let tv = -ac1.vx / ac1.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc1 when tdb=0 cross=1 > /dev/null
meas ac ph1 find tph at=fc1 > /dev/null
let pm_node1_deg = 180 + ph1 - 360 * floor((tph[0] + 180) / 360)
let dc_node1_db = tdb[0]
let fc_node1_mhz = fc1 / 1e6
echo "pm_node1_deg = $&pm_node1_deg"
echo "fc_node1_mhz = $&fc_node1_mhz"
echo "loop_dc_node1_db = $&dc_node1_db"
alter Ibr1 acmag=0

alter Vbr2 acmag=1
ac dec 40 1 1g
let vx = v(fb2)
let vy = v(g2)
alter Vbr2 acmag=0
alter Ibr2 acmag=1
ac dec 40 1 1g
let iv = i(vbr2)
let tv = -ac3.vx / ac3.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc2 when tdb=0 cross=1 > /dev/null
meas ac ph2 find tph at=fc2 > /dev/null
let pm_node2_deg = 180 + ph2 - 360 * floor((tph[0] + 180) / 360)
let dc_node2_db = tdb[0]
let fc_node2_mhz = fc2 / 1e6
echo "pm_node2_deg = $&pm_node2_deg"
echo "fc_node2_mhz = $&fc_node2_mhz"
echo "loop_dc_node2_db = $&dc_node2_db"

let pm_deg = ac2.pm_node1_deg
if pm_node2_deg < pm_deg
  let pm_deg = pm_node2_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
