wrdata format cases
V1 in 0 pwl(0 0 1u 1.8) ac 1
R1 in mid 1k
C1 mid 0 1n
R2 mid out_of_a_rather_long_node 1k
C2 out_of_a_rather_long_node 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 5u
wrdata wrdata_tran.txt v(in) v(mid) v(in) - v(mid) v(out_of_a_rather_long_node)
ac dec 2 1e4 1e7
wrdata wrdata_ac.txt v(mid) v(out_of_a_rather_long_node)
.endc
.end
