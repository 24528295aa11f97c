# Layout script: empty generator cells and a guard ring too close to the gates

## Symptom

The first runs of `layout/lna_core.tcl` wrote GDS in which every generated device cell was empty, and a later run left every rppd out of the extracted netlist. With the gate contacts moved to one side of the fingers, Magic's DRC then reported nFET-to-tap spacing errors (pSD.j) in A1 and A2.

## Cause

Magic keeps its commands in Tcl's global namespace, and the kit's generators call some of them. Two procedures of our script had the names of Magic commands (`put`, then `units`), so the generators ran our code in their place. The spacing errors came from the generator's own guard ring, which keeps the distance of a contacted gate end on the side that no longer has a contact.

## Fix

The script's procedures now have names that Magic does not use. A1 and A2 are drawn without the generator's ring, inside a tap ring of our own 0.6 um from the diffusion, as the M1/M2 row is.
