* Galtone I channel: mixer output to rail-to-rail limited IF
.subckt galtone_top inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4 vdd vss
Xbias iref ib_pre ib_filt ib_lim ib_comp vdd vss galtone_bias
Xpre inp inn pre_p pre_n gain0 gain1 ib_pre vdd vss galtone_preamp
Xfilt pre_p pre_n fil_p fil_n cap0 cap1 cap2 cap3 cap4 ib_filt vdd vss galtone_filter
Xlim fil_p fil_n lim_p lim_n ib_lim vdd vss galtone_limiter
Xcomp lim_p lim_n out hyst0 hyst1 ib_comp vdd vss galtone_comp

* wire loads between blocks
Cw1 pre_p vss 10f
Cw2 pre_n vss 10f
Cw3 fil_p vss 10f
Cw4 fil_n vss 10f
Cw5 lim_p vss 10f
Cw6 lim_n vss 10f
Cw7 ib_pre vss 10f
Cw8 ib_filt vss 10f
Cw9 ib_lim vss 10f
Cw10 ib_comp vss 10f
.ends
