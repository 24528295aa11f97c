# lna_dac layout: the generator's Metal2 beside the gate pads

## Symptom

The first drawing of `layout/lna_dac.tcl` matched in LVS but failed the kit's DRC with 71 Metal2 spacing errors (M2.b) and two Metal2 area errors (M2.d). Most sat at the gate pads of the unit sources, one per source in each row. The others were at the inverter's NMOS, at the dummy switches and at the replica's gate.

## Cause

The generator puts Metal2 on every contact strip and on the gate pad. On the 1 um long unit sources the gate pad is as wide as the gate, so it reaches over the contact strips, and the generator runs those strips to 0.03 um from the diffusion edge on the pad's side. Pad and strips end up 0.15 um apart. On the 0.13 um switches the strips stop 0.135 um from the edge and the pad is narrow, so they clear by 0.25 um. On the 0.5 um NMOS of the enable inverter each strip is under the least Metal2 area (0.088 um2 against 0.144 um2) and too close to the pad. Where the script joined a gate pad to a contact strip (the dummy switches and the replica), its Metal2 left a 0.055 um notch beside the pad's narrow neck.

## Fix

The unit sources are drawn with their gate pads on Metal1 (`viagate 0`), and the script puts its own Via1 at the pad's centre, clear of the strips. The select gates and the inverter keep their contacts on Metal1 (`viasrc 0 viadrn 0`), since every connection there is made on Metal1 anyway. The joints now cover the pad's neck. DRC is clean, and LVS still matches.
