Galtone chain: whole IP from a supply ramp, 1 mV tone, gain 10, hysteresis 01, cap 10000
.include ../circuits/galtone_filter.spice
.include ../circuits/galtone_limiter.spice
.include ../circuits/galtone_top.spice

* SUPPLY AND REFERENCE
* 10 us ramp, no operating point
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref pwl(0 0 10u 5u)

* MIXER
* 1 mV peak differential at 100 kHz, 1 kOhm a side at vdd/2
Vcm cm 0 pwl(0 0 10u {vdd/2})
Vsp sp cm sin(0 0.5m 100k)
Vsn sn cm sin(0 -0.5m 100k)
Rsp sp inp 1k
Rsn sn inn 1k

* CODES
Rg1 vdd gain1 1k
Rg0 gain0 0 1k
Rh1 hyst1 0 1k
Rh0 vdd hyst0 1k
Rc4 vdd cap4 1k
Rc3 cap3 0 1k
Rc2 cap2 0 1k
Rc1 cap1 0 1k
Rc0 cap0 0 1k

Xdut inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4 vdd 0 galtone_top
Cload out 0 50f

.save v(inp) v(inn) v(out) v(xdut.fil_p) v(xdut.fil_n) v(xdut.lim_p) v(xdut.lim_n) i(vdd)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 400u 0 100n uic
meas tran idd_avg avg i(vdd) from=350u to=400u
let idd_ua = -idd_avg*1e6 + 5
echo "idd_ua = $&idd_ua"
let filter_out = v(xdut.fil_p) - v(xdut.fil_n)
let limiter_out = v(xdut.lim_p) - v(xdut.lim_n)
let mixer_in = v(inp) - v(inn)
wrdata chain_out.txt v(out) filter_out limiter_out mixer_in
.endc
.end
