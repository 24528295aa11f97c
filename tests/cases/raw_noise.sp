* noise of a 50 ohm source into a 1 kohm and 100 ohm divider
vs in 0 dc 0 ac 1
rs in a 50 noisy=0
r1 a b 1k
r2 b 0 100
.control
set num_threads=1
noise v(b) vs lin 2 1e6 2e6 1
setplot noise1
set filetype=ascii
write raw_noise.raw
.endc
.end
