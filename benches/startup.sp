Galtone filter bias start-up: supply and reference ramps of 10 us and 1 ms
.include ../circuits/galtone_filter.spice

* SUPPLY AND REFERENCE
* The operating point takes the dc values, which give the final current; each transient starts
* from zero and ramps vdd, iref and the mixer's common mode together.
.param ramp=10u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref 0 iref dc 5u pwl(0 0 {ramp} 5u)
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias

* other blocks' bias diodes
XDpre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDlim ib_lim ib_lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDcomp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIXER AND CODE 10000
Vcm cm 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
Rsp cm inp 1k
Rsn cm inn 1k
Rc4 vdd cap4 1k
Rc3 cap3 0 1k
Rc2 cap2 0 1k
Rc1 cap1 0 1k
Rc0 cap0 0 1k
Xfilt inp inn outp outn cap0 cap1 cap2 cap3 cap4 ib_filt vdd 0 galtone_filter
Cw1 outp 0 10f
Cw2 outn 0 10f

* OUTPUT CURRENT
* a tail of galtone_ota's size on the filter's own vbn, drain held at 0.3 V
XT tail xfilt.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail tail 0 0.3

.save i(vtail) v(xfilt.vcm)
.option klu
.control
set num_threads=1
* Trapezoidal integration rings from step to step by about 1% on the tail current; gear does not.
option method=gear

op
let final_ua = -i(vtail) * 1e6
let final_vcm = v(xfilt.vcm)
echo "iout_ua = $&final_ua"
echo "vcm_v = $&final_vcm"

* 10 us ramp, read 90 us after it ends
tran 100n 100u 0 1u
let iout_ua = -i(vtail) * 1e6
meas tran end_fast find iout_ua at=100u > /dev/null
let settle_error_10us_pct = 100 * abs(end_fast - op1.final_ua) / op1.final_ua
echo "settle_error_10us_pct = $&settle_error_10us_pct"

* 1 ms ramp, read 100 us after it ends
alterparam ramp=1m
reset
tran 1u 1.1m 0 2u
let iout_ua = -i(vtail) * 1e6
meas tran end_slow find iout_ua at=1.1m > /dev/null
let settle_error_1ms_pct = 100 * abs(end_slow - op1.final_ua) / op1.final_ua
echo "settle_error_1ms_pct = $&settle_error_1ms_pct"

let settle_error_pct = tran1.settle_error_10us_pct
if settle_error_1ms_pct > settle_error_pct
  let settle_error_pct = settle_error_1ms_pct
end
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
