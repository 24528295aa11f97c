.subckt lna_bias ibias en vbcg vbcs vba1 vbdac vdd vss

* ENABLE INVERTER
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ logic sizes, four small switch gates to drive
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ half the PMOS width for a mid-rail trip point

* NMOS REFERENCE MIRROR
XMref ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=2      $ Vgs 0.59 V at 50 uA, close to vbdac at typical
XMmir vbdac ibias vss vss sg13_lv_nmos w=8u l=4u ng=2      $ 1:1 copy, long L against the supply swing on vbdac

* PMOS DIODE AND LEGS
XMdiode vbdac vbdac vdd vdd sg13_lv_pmos w=20u l=1u ng=10  $ 10 DAC units, so each carries 5 uA
XMlegcg vbcg vbdac vdd vdd sg13_lv_pmos w=40u l=1u ng=20   $ 20 units for 100 uA
XMlegcs vbcs vbdac vdd vdd sg13_lv_pmos w=160u l=1u ng=80  $ 80 units for 400 uA
XMlega1 vba1 vbdac vdd vdd sg13_lv_pmos w=40u l=1u ng=20   $ 20 units for 100 uA

* RF REPLICAS
XMrepcg vbcg vbcg cgs vss sg13_lv_nmos w=4u l=0.13u ng=1   $ one M1 finger at the M1 finger current
XRrepcg cgs vss vss rppd w=4u l=1.63u b=0                  $ 123 ohm, 20 times the 6.17 ohm input choke
XMrepcs vbcs vbcs vss vss sg13_lv_nmos w=16u l=0.13u ng=4  $ four M2 fingers, 1/20 of M2
XMrepa1 vba1 vba1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ one M3 finger, 1/20 of M3

* DISABLE SWITCHES
* The reference clamp carries the bench current while the block is off.
XMoffref ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 52.5 uA at about 20 mV
XMoffdac vbdac en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ pulls vbdac to vdd, so the DAC sources turn off
XMoffcg vbcg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ only discharges the node, nA leakage when on
XMoffcs vbcs enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ only discharges the node, nA leakage when on
XMoffa1 vba1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ only discharges the node, nA leakage when on

.ends lna_bias
