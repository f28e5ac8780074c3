Galtone filter OTAs alone: transconductance, linear range, DC gain and noise at vcm
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_fbias.spice
.include ../circuits/galtone_ota.spice
.include ../circuits/galtone_ota_in.spice
.include ../circuits/galtone_ota_wide.spice
.include ../circuits/galtone_cmfb.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
Vddi vddi 0 {vdd}
Vddw vddw 0 {vdd}
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vpre ib_pre 0 0.6
Vlim ib_lim 0 0.6
Vcomp ib_comp 0 0.6
Xfbias ib_filt vbn vcm vdd 0 galtone_fbias

* LOAD GATE REFERENCE
* Each OTA type runs a copy on its own node and CMFB; the copy's load gate voltage
* biases the device under test, whose outputs are held at vcm. The copies also give the
* input-referred noise.
Vnid nid 0 dc 0 ac 0
Enp rinp vcm nid 0 0.5
Enn rinn vcm nid 0 -0.5
Xrefo rinp rinn rop ron gateo vbn vdd 0 galtone_ota
Xcmo rop ron vcm gateo vbn vdd 0 galtone_cmfb
Xcapo rop ron sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2
Xrefi rinp rinn rip rin gatei vbn vdd 0 galtone_ota_in
Xcmi rip rin vcm gatei vbn vdd 0 galtone_cmfb
Xcapi rip rin sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2
Xrefw rinp rinn rwp rwn gatew vbn vdd 0 galtone_ota_wide
Xcmw rwp rwn vcm gatew vbn vdd 0 galtone_cmfb
Xcapw rwp rwn sky130_fd_pr__cap_mim_m3_1 w=49.2 l=49.2

* DIFFERENTIAL INPUT AND OUTPUT
Vid vid 0 dc 0
Vod vod 0 dc 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Eoutp houtp vcm vod 0 0.5
Eoutn houtn vcm vod 0 -0.5

* DEVICES UNDER TEST
Xota inp inn oop oon gateo vbn vddo 0 galtone_ota
Vop houtp oop dc 0
Von houtn oon dc 0
Xin inp inn iop ion gatei vbn vddi 0 galtone_ota_in
Vip houtp iop dc 0
Vin houtn ion dc 0
Xwide inp inn iwp iwn gatew vbn vddw 0 galtone_ota_wide
Vwp houtp iwp dc 0
Vwn houtn iwn dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let gate_v = v(gateo)
let gate_in_v = v(gatei)
let idd_ua = -i(vddo) * 1e6
let idd_in_ua = -i(vddi) * 1e6
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "gate_v = $&gate_v"
echo "gate_in_v = $&gate_in_v"
echo "idd_ua = $&idd_ua"
echo "idd_in_ua = $&idd_in_ua"

* OUTPUT CONDUCTANCE
* iout is the current out of outp minus the current out of outn; a differential output
* step moves it by -gout * vod.
dc vod -0.01 0.01 0.001
let iout = i(von) - i(vop)
let iout_in = i(vin) - i(vip)
let iout_wide = i(vwn) - i(vwp)
let gout = -deriv(iout)
let gout_in = -deriv(iout_in)
let gout_wide = -deriv(iout_wide)
meas dc gout0 find gout at=0 > /dev/null
meas dc gout_in0 find gout_in at=0 > /dev/null
meas dc gout_wide0 find gout_wide at=0 > /dev/null

* INPUT SWEEP
dc vid -0.3 0.3 0.001
let iout = i(von) - i(vop)
let iout_in = i(vin) - i(vip)
let iout_wide = i(vwn) - i(vwp)
let gm = deriv(iout)
let gm_in = deriv(iout_in)
let gm_wide = deriv(iout_wide)
meas dc gm0 find gm at=0 > /dev/null
meas dc gm_in0 find gm_in at=0 > /dev/null
meas dc gm_wide0 find gm_wide at=0 > /dev/null
let gmr = gm / gm0
let gmr_in = gm_in / gm_in0
let gmr_wide = gm_wide / gm_wide0
meas dc lin_pos when gmr=0.9 fall=1 from=0 to=0.3 > /dev/null
meas dc lin_neg when gmr=0.9 rise=last from=-0.3 to=0 > /dev/null
meas dc lin_in_pos when gmr_in=0.9 fall=1 from=0 to=0.3 > /dev/null
meas dc lin_in_neg when gmr_in=0.9 rise=last from=-0.3 to=0 > /dev/null
meas dc lin_wide_pos when gmr_wide=0.9 fall=1 from=0 to=0.3 > /dev/null
meas dc lin_wide_neg when gmr_wide=0.9 rise=last from=-0.3 to=0 > /dev/null
* columns: vid (v-sweep), iout, iout_in, iout_wide, gm, gm_in, gm_wide
wrdata ota_sweep.txt iout iout_in iout_wide gm gm_in gm_wide

let gm_us = gm0 * 1e6
let gm_in_us = gm_in0 * 1e6
let linear_mv = 1000 * min(lin_pos, -lin_neg)
let linear_in_mv = 1000 * min(lin_in_pos, -lin_in_neg)
let gm_wide_us = gm_wide0 * 1e6
let linear_wide_mv = 1000 * min(lin_wide_pos, -lin_wide_neg)
let gain_wide_db = 20 * log10(gm_wide0 / dc1.gout_wide0)
let gain_db = 20 * log10(gm0 / dc1.gout0)
let gain_in_db = 20 * log10(gm_in0 / dc1.gout_in0)
let gout_ns = dc1.gout0 * 1e9
let gout_in_ns = dc1.gout_in0 * 1e9
echo "gm_us = $&gm_us"
echo "gm_in_us = $&gm_in_us"
echo "linear_mv = $&linear_mv"
echo "linear_in_mv = $&linear_in_mv"
echo "gout_ns = $&gout_ns"
echo "gout_in_ns = $&gout_in_ns"
echo "gain_db = $&gain_db"
echo "gain_in_db = $&gain_in_db"
echo "gm_wide_us = $&gm_wide_us"
echo "linear_wide_mv = $&linear_wide_mv"
echo "gain_wide_db = $&gain_wide_db"

* NOISE AT 100 kHz
alter Vnid acmag=1
noise v(rop, ron) Vnid lin 1 100k 100k
let noise_nv_rthz = inoise_spectrum * 1e9
echo "noise_nv_rthz = $&noise_nv_rthz"
noise v(rip, rin) Vnid lin 1 100k 100k
let noise_in_nv_rthz = inoise_spectrum * 1e9
echo "noise_in_nv_rthz = $&noise_in_nv_rthz"
noise v(rwp, rwn) Vnid lin 1 100k 100k
let noise_wide_nv_rthz = inoise_spectrum * 1e9
echo "noise_wide_nv_rthz = $&noise_wide_nv_rthz"
.endc
.end
