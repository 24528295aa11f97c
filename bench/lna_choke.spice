* Bench-side input choke. Series r and parallel Rp give Q = 10 at 0.7 and 2.5 GHz (about 12 between).
.subckt lna_choke a b params: lc=22n
LC a mid {lc}
RS mid b {0.343e9*lc}     ; 0.343 ohm per nH
RP a b {0.201e12*lc}      ; 0.201 kohm per nH
.ends lna_choke
