| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising current drawn out of in at which wake goes high, 10 uA into ith | at least 9, at most 11 | 10.203 | uA | tt | 10.123 | 10.203 | met |
| rising trip current minus falling trip current | at least 0.5, at most 3 | 1.1631 | uA | ff_hot | 1.1631 | 1.2432 | met |
| lowest input voltage for currents of 0 to 40 uA drawn out of in | at least 0.5 | 0.89555 | V | ss_cold | 0.89555 | 0.89952 | met |
| highest input voltage for currents of 0 to 40 uA drawn out of in | at most 1.3 | 0.90336 | V | ff_hot | 0.89885 | 0.90336 | met |
| step of the current drawn out of in between 0 and 20 uA to wake crossing 0.9 V, both edges, 20 fF load | at most 100 | 65.962 | ns | ss_cold | 53.035 | 65.962 | met |
| vdd current, powered up, reference and threshold inputs excluded | at most 50 | 35.258 | uA | ff_hot | 34.908 | 35.258 | met |
| vdd current, powered down, reference and threshold inputs still driven | at most 100 | 2.7673 | nA | ff_hot | 0.13143 | 2.7673 | met |
| rising trip current, mean plus and minus 3 sigma over 40 fixed-seed samples | at least 9, at most 11 | 10.621 | uA | tt, 3sigma of 40 samples | 9.8066 | 10.621 | met (stretch) |
| input voltage minus vcm at the rising trip | at least -15, at most 15 | 2.4413 | mV | ff_hot | -1.961 | 2.4413 | met |
| current drawn out of in on top of a 12 uA baseline drawn out of in from the release, at which wake goes high | at least 9, at most 11 |  | uA |  |  |  | not measured |
| current drawn out of in on top of a 12 uA baseline sourced into in from the release, at which wake goes high | at least 9, at most 11 |  | uA |  |  |  | not measured |
| rising trip current with the ramp started 200 us after the release | at least 9, at most 11 |  | uA |  |  |  | not measured |
| release of pd until the stored baseline current is within 0.1 uA of its final value, with each baseline | at most 440 |  | ns |  |  |  | not measured |
| release of pd to wake passing 0.9 V with 20 uA drawn from the release | at least 650, at most 900 | 827.91 | ns | ss_cold | 772.47 | 827.91 | met |
| highest wake from the rise of pd to the release, with nothing drawn | at most 0.18 | 0.020275 | V | ff_hot | 0.016558 | 0.020275 | met |
