* noise figure of a series 50 ohm resistor at 290 K
.options temp=16.85
V1 src 0 dc 0 ac 1
Rs src in 50 noisy=0
R2 in out 50
Rload out 0 1e9 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 3 0.7e9 2.5e9
setplot noise1
wrdata noise_series50.txt inoise_spectrum onoise_spectrum
.endc
.end
