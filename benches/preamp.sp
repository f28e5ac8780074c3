Galtone preamp: gain per code and output common mode
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_preamp.spice
.include ../circuits/galtone_couple.spice

.param code=3
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd 0 galtone_bias
Vf ib_filt 0 0.6
Vl ib_lim 0 0.6
Vc ib_comp 0 0.6

* mixer: 1 kOhm a side at vdd/2
Vcm cm 0 {vdd/2}
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 1k
Rsn sn inn 1k
Vg0 g0 0 {vdd*(code - 2*floor(code/2))}
Vg1 g1 0 {vdd*floor(code/2)}
Xdut inp inn outp outn g0 g1 ib_pre vdd 0 galtone_preamp

* next stage: coupling and the filter's input
Xc outp outn fp fn vref 0 galtone_couple
Vref vref 0 1.0
Cwp outp 0 10f
Cwn outn 0 10f
Cfp fp 0 0.2p
Cfn fn 0 0.2p

.control
set num_threads=1
let codes = vector(4)
foreach c 3 2 1 0
  alterparam code = $c
  reset
  op
  let cmv = (v(outp) + v(outn))/2
  let iddv = -i(vdd)*1e6
  echo "cm_v_c$c = $&cmv"
  echo "idd_ua_c$c = $&iddv"
  if $c = 3
    * headroom: vds over vdsat of the pair, a tail, a bleed and the bleed's mirror
    let sat_pair = 1e3*(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let sat_tail = 1e3*(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_bleed = 1e3*(@m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
    let sat_mirror = 1e3*(@m.xdut.xmn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
    echo "sat_pair_mv = $&sat_pair"
    echo "sat_tail_mv = $&sat_tail"
    echo "sat_bleed_mv = $&sat_bleed"
    echo "sat_mirror_mv = $&sat_mirror"
  end
  ac dec 10 1k 100meg
  let gdb = db(v(outp) - v(outn))
  meas ac g100 find gdb at=100k
  let g3 = g100 - 3
  meas ac bw when gdb=g3 fall=last
  echo "gain_db_c$c = $&g100"
  echo "bw_hz_c$c = $&bw"
end
.endc
.end
