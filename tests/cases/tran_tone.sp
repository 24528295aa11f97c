* tone of 0.3 V at 1 GHz on 0.5 V with 0.1 V at 3 GHz
V1 a 0 dc 0 sin(0.5 0.3 1e9)
V2 in a dc 0 sin(0 0.1 3e9)
R1 in out 1k
C1 out 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4.3n 0 20p
wrdata tran_tone.txt v(in) v(out)
.endc
.end
