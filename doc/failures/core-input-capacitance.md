# lna_core: input capacitance over its 1.0 pF budget

## Symptom

Once the trim bench of `signoff run signoff/listen_pair.toml` printed the amplifier's own input admittance (net of the choke), the extracted core read 1.41 pF at 0.7 GHz and 1.12 pF at 2.5 GHz at tt, and 1.63 pF and 1.22 pF at ff_cold. The plan had budgeted 0.7 pF on the schematic and 1.0 pF after extraction.

## Cause

The budget was wrong before any layout. The schematic with its estimated wire loads (`signoff sim signoff/listen_pair.toml trim --schematic` on the core before its layout) already read 1.24 and 1.02 pF at tt and 1.45 and 1.13 pF at ff_cold. We attribute most of it to M2 (80 fingers of 4 um by 0.13 um), whose gate-drain capacitance is seen through 1 + |Acs|, about 6.5, but we have not split it by device. The drawn core adds 0.1 to 0.2 pF on top. Its extracted netlist (`signoff extract signoff/lna_core.toml lna_core`) holds 85 fF from g2 to vss, 39 fF from rfin to vss, and 14 and 5 fF from g2 and rfin to vbcg, which is held at RF by its decap.

## Fix

None in the circuit. The return loss row, which the budget protects, holds with margin on the extracted core (least 9.28 dB at ff_cold, 2.5 GHz, against 8 dB), so we did not shrink M2 and give up gain and noise. The missed aim stays on the pending list as `r8_input_capacitance`. The choke value that follows from it is in `choke-recentring.md`.
