# Bias layout: Metal2 spacing at the generator's gate bars

## Symptom

The first draw of `layout/lna_bias.tcl` matched in LVS but failed the kit's DRC with 187 Metal2 spacing errors (M2.b), one at nearly every source and drain column of the PMOS array, the reference pair and the enable inverter's NMOS. Once those were cleared, a few more M2.b notches and Metal2 area errors (M2.d) remained wherever a Metal2 riser left a gate bar. A later check of the GDS also found generator cells without the block's prefix.

## Cause

For a long finger (the array's 1 um and the pair's 4 um) and for the 0.5 um finger, the generator runs its Metal2 via columns to within 0.105 um of the Metal2 gate bar, against 0.21 um in the rules. The short-channel devices of the core do not show it. Separately, a Metal2 riser of ours that left a gate bar made notches in the bar once the layout was flattened for DRC. Finally, the generator hands out a cell name again once its first cell has been renamed, so the second device with the same sizes kept the generator's own name.

## Fix

The long fingers take the generator's `viasrc 80 viadrn 80`, which cuts the via columns back to 0.29 um from the bar. A finger under 1 um gets no generator via columns, and the script puts one via1 on each column at the middle of the diffusion. Every gate now leaves its bar on a via2 inside it and runs to its line on Metal3 and Metal4, and the diode-connected units of the array take their own vbdac bus above each row rather than the next row's gate bar. Renamed cells take a count where a name repeats. DRC is clean and LVS matches, and the bias fault patch (XMrepcs at two fingers) draws and matches as well.
