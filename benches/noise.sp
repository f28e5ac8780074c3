Galtone noise: whole IP at maximum gain and mid code, input-referred at 100 kHz
.include ../circuits/galtone_filter.spice
.include ../circuits/galtone_limiter.spice
.include ../circuits/galtone_top.spice

Vdd vdd 0 {vdd}
Iref 0 iref 5u

* mixer: the noise is referred to the open-circuit voltage of the 2 kOhm source
Vcm cm 0 {vdd/2}
Vsig sp cm dc 0 ac 1
Rsp sp inp 1k
Rsn cm inn 1k

* codes: gain 11, hysteresis 00, cap 10000
Rg1 vdd gain1 1k
Rg0 vdd gain0 1k
Rh1 hyst1 0 1k
Rh0 hyst0 0 1k
Rc4 vdd cap4 1k
Rc3 cap3 0 1k
Rc2 cap2 0 1k
Rc1 cap1 0 1k
Rc0 cap0 0 1k

Xdut inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4 vdd 0 galtone_top
Cload out 0 50f

.control
set num_threads=1
noise v(xdut.lim_p, xdut.lim_n) Vsig lin 1 100k 100k 1
setplot noise1
let in_nv_rthz = 1e9*inoise_spectrum
let out_uv_rthz = 1e6*onoise_spectrum
echo "in_nv_rthz = $&in_nv_rthz"
echo "out_uv_rthz = $&out_uv_rthz"
print all > noise_contributions.txt

* spectrum for the datasheet, 10 points a decade
noise v(xdut.lim_p, xdut.lim_n) Vsig dec 10 1k 10meg 0
setplot noise2
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
