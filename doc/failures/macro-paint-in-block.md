# lna macro: wiring painted into the blocks

## Symptom

The first build of `layout/lna.tcl` passed DRC but failed LVS: rfin, vdd and vss had no label in the top cell. The picture showed the supply straps' Metal5 runs and the pin labels far to the left of the blocks, and KLayout found them inside the `lna_bias` and `lna_dac` cells, whose outlines had grown by 150 um.

## Cause

The script read each block's supply pins with `load BLOCK` and `findlabel` after it had created `lna`. `load` makes the block the edit cell, so every rect and label that followed was painted into the block at the macro's coordinates, not into `lna`.

## Fix

Every pin, outline and the outputs' TopMetal2 are read from the blocks before `load lna`, and nothing loads another cell after it. The blocks' GDS and the macro's instances now have the blocks' own outlines, and LVS matches.
