Galtone MIM: every capacitor of the IP as the netlist draws it
.include ../circuits/galtone_filter.spice
.include ../circuits/galtone_limiter.spice
.include ../circuits/galtone_top.spice

Vdd vdd 0 {vdd}
Iref 0 iref 5u
Vcm cm 0 {vdd/2}
Rsp cm inp 1k
Rsn cm inn 1k
Xdut inp inn out iref 0 0 0 0 0 0 0 0 0 vdd 0 galtone_top

.control
set num_threads=1
listing e > listing.txt
op
.endc
.end
