| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising current drawn out of in at which wake goes high, 10 uA into ith | at least 9, at most 11 | 10.203 | uA | tt | 10.123 | 10.203 | met |
| rising trip current minus falling trip current | at least 0.5, at most 3 | 1.1631 | uA | ff_hot | 1.1631 | 1.2431 | met |
| lowest input voltage for currents of 0 to 40 uA drawn out of in | at least 0.5 | 0.89568 | V | ss_cold | 0.89568 | 0.89966 | met |
| highest input voltage for currents of 0 to 40 uA drawn out of in | at most 1.3 | 0.90322 | V | ff_hot | 0.89873 | 0.90322 | met |
| step of the current drawn out of in between 0 and 20 uA to wake crossing 0.9 V, both edges, 20 fF load | at most 100 | 65.792 | ns | ss_cold | 52.653 | 65.792 | met |
| vdd current, powered up, reference and threshold inputs excluded | at most 50 | 35.431 | uA | ff_hot | 35.17 | 35.431 | met |
| vdd current, powered down, reference and threshold inputs still driven | at most 100 | 2.8033 | nA | ff_hot | 0.13139 | 2.8033 | met |
| rising trip current, mean plus and minus 3 sigma over 40 fixed-seed samples | at least 9, at most 11 | 10.833 | uA | tt, 3sigma of 40 samples | 9.6507 | 10.833 | met (stretch) |
| input voltage minus vcm at the rising trip | at least -15, at most 15 | 2.37 | mV | ff_hot | -2.0258 | 2.37 | met |
| release of pd to wake passing 0.9 V with 20 uA drawn from the release | at least 650, at most 900 | 858.15 | ns | ss_cold | 812.42 | 858.15 | met |
| highest wake from the rise of pd to the release, with nothing drawn | at most 0.18 | 0.0236 | V | ff_hot | 0.019825 | 0.0236 | met |
