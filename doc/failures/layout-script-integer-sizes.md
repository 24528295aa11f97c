# Layout script: finger widths divided as integers

## Symptom

In a trial copy of the netlist with 4.5 um fingers on XMBN, XMBP, XMBPN and XMLG2, LVS reported each of them 11% narrower than the schematic (XMBP at W=320 against 360). Every device had been drawn with 4 um fingers.

## Cause

`read_sizes` keeps each size as the text of the netlist, and Tcl's `expr` divides two integers as integers, so `w=360u` over `ng=80` gave a finger of 4. The M1/M2 row and A1 and A2 took their fingers the same way. They came out right only because every finger in the netlist is exactly 4 um.

## Fix

`size` returns a real, so a finger that is not a whole number of um reaches the generators. The M1/M2 row and the amplifiers' tap rings are still drawn for a 4 um finger, so another finger there now fails DRC where it used to fail LVS.
