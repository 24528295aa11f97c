| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential voltage gain, least from 0.7 to 2.5 GHz, at the picked code | at least 14 | 19.506 | dB | tt | 19.506 | 19.506 | met on the schematic |
| noise figure from .noise, most from 0.7 to 2.5 GHz, at the picked code | at least 0, at most 5 | 2.8333 | dB | tt | 2.8333 | 2.8333 | met on the schematic |
| input return loss, least from 0.7 to 2.5 GHz, at the picked code | at least 8 | 10.254 | dB | tt | 10.254 | 10.254 | met on the schematic |
| noise figure of the picked code less the best of the 16 codes | at least 0, at most 0.3 | 0.0356 | dB | tt | 0.0356 | 0.0356 | met on the schematic |
| model against transistors, noise figure at 1.5 GHz | at least 0, at most 0.5 | 0.0637 | dB | tt | 0.0637 | 0.0637 | met on the schematic |
| supply power at code 15, from a transient | at most 24 | 20.009 | mW | tt | 20.009 | 20.009 | met on the schematic |
| nf_typical | at most 3.5 | 2.8333 | dB | tt | 2.8333 | 2.8333 | met on the schematic (stretch) |
| a -40 dBm 1.5 GHz tone through 50 ohm at code 8, transient | at least 14 | 23.452 | dB | tt | 23.452 | 23.452 | met on the schematic |
| a -40 dBm 1.5 GHz tone through 50 ohm at code 8, transient | at least 14 | 23.452 | dB | tt | 23.452 | 23.452 | met on the schematic |
| model against transistors, noise figure at 0.7, 1.5 and 2.5 GHz over all 16 codes | at most 0.3 | 0.0647 | dB | tt | 0.0647 | 0.0647 | met on the schematic |
| HG gain at the picked code less LG gain at its own code, least from 0.7 to 2.5 GHz | at least 8 | 9.4447 | dB | tt | 9.4447 | 9.4447 | met on the schematic |
| HG gain at the picked code less LG gain at its own code, most from 0.7 to 2.5 GHz | at most 14 | 10.568 | dB | tt | 10.568 | 10.568 | met on the schematic |
| LG noise figure, most from 0.7 to 2.5 GHz | at most 8 | 5.6932 | dB | tt | 5.6932 | 5.6932 | met on the schematic |
| LG input return loss, least from 0.7 to 2.5 GHz | at least 8 | 12.538 | dB | tt | 12.538 | 12.538 | met on the schematic |
| LG noise figure at its own code less LG's best code | at most 0.3 | 0.2491 | dB | tt | 0.2491 | 0.2491 | met on the schematic |
| supply power in LG at code 15, written through the register | at most 24 | 22.198 | mW | tt | 22.198 | 22.198 | met on the schematic |
| BP gain from v(rfin), least from 0.7 to 2.5 GHz | at least -6 | -3.1565 | dB | tt | -3.1565 | -3.1565 | met on the schematic |
| BP noise figure, most from 0.7 to 2.5 GHz | at most 10 | 8.2486 | dB | tt | 8.2486 | 8.2486 | met on the schematic |
| BP input return loss, least from 0.7 to 2.5 GHz | at least 8 | 8.9447 | dB | tt | 8.9447 | 8.9447 | met on the schematic |
| supply power in BP, the bench's 50 uA reference included, written through the register | at most 0.2 | 0.060157 | mW | tt | 0.060157 | 0.060157 | met on the schematic |
