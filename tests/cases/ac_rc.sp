* first-order RC, 50 ohm and 1 pF
V1 in 0 dc 0 ac 1
R1 in out 50
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 0.7e9 2.5e9
wrdata ac_rc.txt v(out) i(v1) in
.endc
.end
