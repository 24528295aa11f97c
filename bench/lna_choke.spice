* Bench-side input choke. Series r and parallel Rp give Q = 10 at 0.7 and 2.5 GHz (about 12 between).
* 18 nH for every bench, the Q deck and the 20-times source resistor of M1's replica in lna_bias.
* It sets the balance of the band-edge return losses against the noise figure at 0.7 GHz.
.subckt lna_choke a b params: lc=18n
LC a mid {lc}
RS mid b {0.343e9*lc}     ; 0.343 ohm per nH
RP a b {0.201e12*lc}      ; 0.201 kohm per nH
.ends lna_choke
