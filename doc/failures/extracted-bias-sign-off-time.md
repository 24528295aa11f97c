# Sign-off time with the bias block extracted

## Symptom

With lna_bias and lna_dac extracted in `listen_pair.toml`, its spec step grew from 742 s to 1196 s, and a whole `make test` took 28 min against the 30 minute aim. Every bench ran about 1.6 times slower.

## Cause

The schematic bias block holds its PMOS legs as four devices of many fingers. The drawn block is 130 unit fingers and 20 dummies, and Magic extracts each finger as a device of its own, so the block went from 15 devices to 170. A tone run at tt took 139 s with the bias block extracted against 96 s with it on the schematic. The DAC cost little, since its schematic already holds its 26 units one by one.

## Fix

The drawing stays as the matching needs it. We took the time out of the benches' steps. Each change was checked against the finer steps:
- The trim's tone sweep now uses 20 ps steps. Every pick was the same at the four corners and the ten samples, with imbalance within 0.006 dB.
- settle, startup and op now allow steps of up to 5 ns. Figures moved by under 0.5 ns and 0.001 mW.

`make signoff` also runs the smaller configurations beside `listen_pair.toml`. A clean-clone `.ci/run` then took 23.6 and 27.9 min in two runs.
