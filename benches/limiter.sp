Galtone limiter: 100 kHz gain, bandwidth, high-pass corner and supply current
.include ../circuits/galtone_bias.spice
.include ../circuits/galtone_couple.spice
.include ../circuits/galtone_limstage.spice
.include ../circuits/galtone_limiter.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddlim vddlim 0 {vdd}
Iref vdd iref 5u
Xbias iref vdd vdd iblim vdd vdd 0 galtone_bias

* SOURCE
* filter output: 1 V common mode behind 33 kOhm a side
* 1 V differential for .ac, 5 mV peak differential at 100 kHz for the limiting check
Vcm cm 0 1
Vsp sp cm dc 0 ac 0.5 sin(0 2.5m 100k)
Vsn sn cm dc 0 ac 0.5 180 sin(0 -2.5m 100k)
Rsp sp inp 33k
Rsn sn inn 33k
Cwinp inp 0 10f
Cwinn inn 0 10f

* LIMITER
Xlim inp inn outp outn iblim vddlim 0 galtone_limiter
Cwoutp outp 0 10f
Cwoutn outn 0 10f

.option klu
.control
set num_threads=1
op
let idd_ua = -i(vddlim) * 1e6
let vout_cm = (v(outp) + v(outn)) / 2
echo "idd_ua = $&idd_ua"
echo "vout_cm = $&vout_cm"

* LIMITING
tran 20n 200u 0 50n
let vout = v(outp) - v(outn)
meas tran peak_high max vout from=180u to=200u > /dev/null
meas tran peak_low min vout from=180u to=200u > /dev/null
if length(peak_high) > 0 and length(peak_low) > 0
  let swing_mv = 1000 * peak_high
  if -peak_low < peak_high
    let swing_mv = -1000 * peak_low
  end
  echo "swing_mv = $&swing_mv"
end

* SMALL SIGNAL
* hp_khz is the cascade's lower -3 dB point: four 16 kHz couplings put it near 37 kHz.
ac dec 100 100 100meg
let gain = vdb(outp, outn)
meas ac g100k find gain at=100k > /dev/null
let gpeak = vecmax(gain)
let g3 = gpeak - 3
meas ac f_low when gain=g3 rise=1 > /dev/null
meas ac f_high when gain=g3 fall=1 > /dev/null

if length(g100k) > 0
  echo "gain_db = $&g100k"
end
if length(f_high) > 0
  let bw_mhz = f_high / 1e6
  echo "bw_mhz = $&bw_mhz"
end
if length(f_low) > 0
  let hp_khz = f_low / 1e3
  echo "hp_khz = $&hp_khz"
end
.endc
.end
