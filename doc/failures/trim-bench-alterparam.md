# Trim bench: only code0 reached the circuit

## Symptom

The first trim run printed two noise figures that alternated with the code's parity, and picked code 1 with 2.4 dB of imbalance.

## Cause

The bench wrote `alterparam c0=1 c1=0 c2=0 c3=0` on one line. ngspice takes one parameter for each alterparam and ignored the rest without an error, so only code0 moved.

## Fix

One alterparam a line (`set_code` in `bench/deck.py`). The sweep then ran through all 16 codes, and NF falls smoothly from code 0 to code 15.
