| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rising current drawn out of in at which wake goes high, 10 uA into ith | at least 9, at most 11 | 10.203 | uA | tt | 10.123 | 10.203 | met |
| rising trip current minus falling trip current | at least 0.5, at most 3 | 1.1626 | uA | ff_hot | 1.1626 | 1.2427 | met |
| lowest input voltage for currents of 0 to 40 uA drawn out of in | at least 0.5 | 0.89567 | V | ss_cold | 0.89567 | 0.89966 | met |
| highest input voltage for currents of 0 to 40 uA drawn out of in | at most 1.3 | 0.90324 | V | ff_hot | 0.89875 | 0.90324 | met |
| step of the current drawn out of in between 0 and 20 uA to wake crossing 0.9 V, both edges, 20 fF load | at most 100 | 62.876 | ns | ss_cold | 52.578 | 62.876 | met |
| vdd current, powered up, reference and threshold inputs excluded | at most 50 | 35.431 | uA | ff_hot | 35.17 | 35.431 | met |
| vdd current, powered down, reference and threshold inputs still driven | at most 100 | 2.8027 | nA | ff_hot | 0.13139 | 2.8027 | met |
| rising trip current, mean plus and minus 3 sigma over 40 fixed-seed samples | at least 9, at most 11 | 10.765 | uA | tt, 3sigma of 40 samples | 9.5936 | 10.765 | met (stretch) |
| input voltage minus vcm at the rising trip | at least -15, at most 15 | 2.3723 | mV | ff_hot | -2.0244 | 2.3723 | met |
