* Bench-side input of the chip in front of rfin: bond wire from the package pin ext, the RF pad
* and the kit's ESD pair. Every bench that feeds rfin goes through it. The choke stays on rfin.
.subckt lna_pad ext rfin vdd vss params: lbw=1n rbw=0.3

* BOND WIRE
* Estimate: 1 nH of a 1 mm wire, with 0.3 ohm of loss at 2.5 GHz held over the band. lbw is set
* from the return loss and the bypass noise figure at every corner and code.
LBW ext wire {lbw}
RBW wire rfin {rbw}

* PAD
* Estimate: an 80 um TopMetal2 pad about 11 um over the substrate. The kit's bondpad model is empty.
XCPAD rfin vss cparasitic c=40f

* ESD PAIR
* The kit's 2 kV RF diodes. Each also holds an n-well to substrate junction from vss to vdd.
XDVDD vdd rfin vss diodevdd_2kv
XDVSS vdd rfin vss diodevss_2kv
.ends lna_pad
