Galtone filter common-mode feedback: loop phase margin at the lightest and heaviest nodes of each OTA kind, a notch's node 1 and the LP's output
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_fbias.spice
.include ../circuits/galtone_ota.spice
.include ../circuits/galtone_ota_in.spice
.include ../circuits/galtone_ota_wide.spice
.include ../circuits/galtone_cmfb.spice
.include ../circuits/galtone_capswitch.spice
.include ../circuits/galtone_lp.spice
.include ../circuits/galtone_notch1.spice
.include ../circuits/galtone_notch2.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}
Vddw vddw 0 {vdd}
Vddv vddv 0 {vdd}

* code 10000
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias

* LIGHTEST NODE
* One output, one input, 5 pF. The loop opens between the CMFB output (fbl) and the load gates
* (gatel), where Vbrl and Ibrl inject voltage and current for the two-run loop gain. The OTAs'
* Miller capacitors stay on the load side, so no path bypasses the opening.
Xl1 vcm vcm lp ln gatel vbn vdd 0 galtone_ota
Xcml lp ln vcm fbl vbn vddl 0 galtone_cmfb
Vbrl gatel fbl dc 0 ac 0
Ibrl 0 fbl dc 0 ac 0
Xcapl lp ln sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2

* load OTA, on a node of its own
Xl2 lp ln dlp dln gatedl vbn vdd 0 galtone_ota
Xcmdl dlp dln vcm gatedl vbn vdd 0 galtone_cmfb
Xcapdl dlp dln sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2

* HEAVIEST NODE
* galtone_ota_in and two galtone_ota outputs, three inputs, 15 pF
Xh1 vcm vcm hp hn gateh vbn vdd 0 galtone_ota_in
Xh2 vcm vcm hp hn gateh vbn vdd 0 galtone_ota
Xh3 vcm vcm hp hn gateh vbn vdd 0 galtone_ota
Xcmh hp hn vcm fbh vbn vddh 0 galtone_cmfb
Vbrh gateh fbh dc 0 ac 0
Ibrh 0 fbh dc 0 ac 0
Xcaph hp hn sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3

* load OTAs, on a node of their own
Xh4 hp hn dhp dhn gatedh vbn vdd 0 galtone_ota
Xh5 hp hn dhp dhn gatedh vbn vdd 0 galtone_ota
Xh6 hp hn dhp dhn gatedh vbn vdd 0 galtone_ota
Xcmdh dhp dhn vcm gatedh vbn vdd 0 galtone_cmfb
Xcapdh dhp dhn sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3

* NOTCH NODE 1
* N2 as in the filter, its input held at vcm and its output on the limiter's input coupling. Its
* Cx banks load node 1's common mode, which no other node here has; node 2's loop stays closed.
Xn2 vcm vcm np nn c0 c1 c2 c3 c4 vcm vbn fbn gaten fbn2 fbn2 vdd 0 galtone_notch2
Vbrn gaten fbn dc 0 ac 0
Ibrn 0 fbn dc 0 ac 0
Xcpl np nn lnp lnn vcm 0 galtone_couple side=31.2

* SECTION NODE: THE LP'S OUTPUT
* The LP as in the filter, its input held at vcm and N1 after it. N1's Cx banks and the LP's wire
* loads to vss, which stand for its drawn wiring, sit on this node's common mode; node 1's loop
* stays closed.
Xlps vcm vcm sp sn c0 c1 c2 c3 c4 vcm vbn fbs1 fbs1 fbs gates vdd 0 galtone_lp
Vbrs gates fbs dc 0 ac 0
Ibrs 0 fbs dc 0 ac 0
Xn1s sp sn n1sp n1sn c0 c1 c2 c3 c4 vcm vbn fbs3 fbs3 fbs4 fbs4 vdd 0 galtone_notch1
Cwsp sp 0 10f
Cwsn sn 0 10f

* LIGHTEST NODE OF BP2
* one galtone_ota_wide output, one galtone_ota_wide input, 5 pF
Xv1 vcm vcm vp vn gatev vbn vdd 0 galtone_ota_wide
Xcmv vp vn vcm fbv vbn vddv 0 galtone_cmfb
Vbrv gatev fbv dc 0 ac 0
Ibrv 0 fbv dc 0 ac 0
Xcapv vp vn sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2

* load OTA, on a node of its own
Xv2 vp vn dvp dvn gatedv vbn vdd 0 galtone_ota_wide
Xcmdv dvp dvn vcm gatedv vbn vdd 0 galtone_cmfb
Xcapdv dvp dvn sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2

* HEAVIEST NODE OF BP2
* galtone_ota_in and two galtone_ota_wide outputs, three galtone_ota_wide inputs, 15 pF
Xw1 vcm vcm wp wn gatew vbn vdd 0 galtone_ota_in
Xw2 vcm vcm wp wn gatew vbn vdd 0 galtone_ota_wide
Xw3 vcm vcm wp wn gatew vbn vdd 0 galtone_ota_wide
Xcmw wp wn vcm fbw vbn vddw 0 galtone_cmfb
Vbrw gatew fbw dc 0 ac 0
Ibrw 0 fbw dc 0 ac 0
Xcapw wp wn sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3

* load OTAs, on a node of their own
Xw4 wp wn dwp dwn gatedw vbn vdd 0 galtone_ota_wide
Xw5 wp wn dwp dwn gatedw vbn vdd 0 galtone_ota_wide
Xw6 wp wn dwp dwn gatedw vbn vdd 0 galtone_ota_wide
Xcmdw dwp dwn vcm gatedw vbn vdd 0 galtone_cmfb
Xcapdw dwp dwn sky130_fd_pr__cap_mim_m3_1 w=85.3 l=85.3

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
op
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let gate_light_v = v(gatel)
let gate_heavy_v = v(gateh)
let err_light = ((v(lp) + v(ln)) / 2 - v(vcm)) * 1000
let err_heavy = ((v(hp) + v(hn)) / 2 - v(vcm)) * 1000
let vcm_error_mv = err_light
if abs(err_heavy) > abs(err_light)
  let vcm_error_mv = err_heavy
end
let icmfb_ua = -i(vddl) * 1e6
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "gate_light_v = $&gate_light_v"
echo "gate_heavy_v = $&gate_heavy_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "icmfb_ua = $&icmfb_ua"

* LOOP GAIN
* Middlebrook double injection, a voltage run and a current run a node:
* T = (Tv Ti - 1) / (Tv + Ti + 2). cph can start a whole turn off zero, so the margin is
* taken against the 1 Hz phase.
alter Vbrl acmag=1
ac dec 40 1 1g
let vx = v(fbl)
let vy = v(gatel)
alter Vbrl acmag=0
alter Ibrl acmag=1
ac dec 40 1 1g
let iv = i(vbrl)
let tv = -ac1.vx / ac1.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_light when tdb=0 cross=1 > /dev/null
meas ac ph_light find tph at=fc_light > /dev/null
let pm_light_deg = 180 + ph_light - 360 * floor((tph[0] + 180) / 360)
let dc_light_db = tdb[0]
let fc_light_mhz = fc_light / 1e6
echo "pm_light_deg = $&pm_light_deg"
echo "fc_light_mhz = $&fc_light_mhz"
echo "loop_dc_light_db = $&dc_light_db"
wrdata loop_light.txt t
alter Ibrl acmag=0

alter Vbrh acmag=1
ac dec 40 1 1g
let vx = v(fbh)
let vy = v(gateh)
alter Vbrh acmag=0
alter Ibrh acmag=1
ac dec 40 1 1g
let iv = i(vbrh)
let tv = -ac3.vx / ac3.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_heavy when tdb=0 cross=1 > /dev/null
meas ac ph_heavy find tph at=fc_heavy > /dev/null
let pm_heavy_deg = 180 + ph_heavy - 360 * floor((tph[0] + 180) / 360)
let dc_heavy_db = tdb[0]
let fc_heavy_mhz = fc_heavy / 1e6
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "fc_heavy_mhz = $&fc_heavy_mhz"
echo "loop_dc_heavy_db = $&dc_heavy_db"
wrdata loop_heavy.txt t
alter Ibrh acmag=0

alter Vbrw acmag=1
ac dec 40 1 1g
let vx = v(fbw)
let vy = v(gatew)
alter Vbrw acmag=0
alter Ibrw acmag=1
ac dec 40 1 1g
let iv = i(vbrw)
let tv = -ac5.vx / ac5.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_wide when tdb=0 cross=1 > /dev/null
meas ac ph_wide find tph at=fc_wide > /dev/null
let pm_wide_deg = 180 + ph_wide - 360 * floor((tph[0] + 180) / 360)
let dc_wide_db = tdb[0]
let fc_wide_mhz = fc_wide / 1e6
echo "pm_wide_deg = $&pm_wide_deg"
echo "fc_wide_mhz = $&fc_wide_mhz"
echo "loop_dc_wide_db = $&dc_wide_db"
wrdata loop_wide.txt t
alter Ibrw acmag=0

alter Vbrv acmag=1
ac dec 40 1 1g
let vx = v(fbv)
let vy = v(gatev)
alter Vbrv acmag=0
alter Ibrv acmag=1
ac dec 40 1 1g
let iv = i(vbrv)
let tv = -ac7.vx / ac7.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_wlight when tdb=0 cross=1 > /dev/null
meas ac ph_wlight find tph at=fc_wlight > /dev/null
let pm_wide_light_deg = 180 + ph_wlight - 360 * floor((tph[0] + 180) / 360)
let fc_wide_light_mhz = fc_wlight / 1e6
echo "pm_wide_light_deg = $&pm_wide_light_deg"
echo "fc_wide_light_mhz = $&fc_wide_light_mhz"
wrdata loop_wide_light.txt t

alter Ibrv acmag=0

alter Vbrn acmag=1
ac dec 40 1 1g
let vx = v(fbn)
let vy = v(gaten)
alter Vbrn acmag=0
alter Ibrn acmag=1
ac dec 40 1 1g
let iv = i(vbrn)
let tv = -ac9.vx / ac9.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_notch when tdb=0 cross=1 > /dev/null
meas ac ph_notch find tph at=fc_notch > /dev/null
let pm_notch_deg = 180 + ph_notch - 360 * floor((tph[0] + 180) / 360)
let fc_notch_mhz = fc_notch / 1e6
echo "pm_notch_deg = $&pm_notch_deg"
echo "fc_notch_mhz = $&fc_notch_mhz"
wrdata loop_notch.txt t

alter Ibrn acmag=0

alter Vbrs acmag=1
ac dec 40 1 1g
let vx = v(fbs)
let vy = v(gates)
alter Vbrs acmag=0
alter Ibrs acmag=1
ac dec 40 1 1g
let iv = i(vbrs)
let tv = -ac11.vx / ac11.vy
let ti = -(1 + iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc_section when tdb=0 cross=1 > /dev/null
meas ac ph_section find tph at=fc_section > /dev/null
let pm_section_deg = 180 + ph_section - 360 * floor((tph[0] + 180) / 360)
let fc_section_mhz = fc_section / 1e6
echo "pm_section_deg = $&pm_section_deg"
echo "fc_section_mhz = $&fc_section_mhz"
wrdata loop_section.txt t

let pm_deg = ac2.pm_light_deg
if ac4.pm_heavy_deg < pm_deg
  let pm_deg = ac4.pm_heavy_deg
end
if ac6.pm_wide_deg < pm_deg
  let pm_deg = ac6.pm_wide_deg
end
if ac8.pm_wide_light_deg < pm_deg
  let pm_deg = ac8.pm_wide_light_deg
end
if ac10.pm_notch_deg < pm_deg
  let pm_deg = ac10.pm_notch_deg
end
if pm_section_deg < pm_deg
  let pm_deg = pm_section_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
