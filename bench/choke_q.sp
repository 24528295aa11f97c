* listen-pair choke: Q of the bench-side input coil at 0.7, 1.5 and 2.5 GHz
.include lna_choke.spice
I1 0 a dc 0 ac 1
XCHOKE a 0 lna_choke

.control
set num_threads=1
ac lin 19 0.7g 2.5g
let q = imag(v(a)) / real(v(a))
let q_700mhz = q[0]
let q_1500mhz = q[8]
let q_2500mhz = q[18]
print q_700mhz q_1500mhz q_2500mhz
echo r_dc_ohm = $&@r.xchoke.rs[resistance]
.endc
.end
