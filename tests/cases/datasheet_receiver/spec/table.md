| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rises of wake above 0.9 V with no input current while pd is cycled three times, 2 us high and 5 us low | at most 0 | 0 | pulses | tt | 0 | 0 | met |
| wake at the end of the run, 20 uA into the amplifier's in from 1 us after release | at least 1.62 | 1.8 | V | ff_hot | 1.8 | 1.8 | met |
| highest wake after 5 uA into the amplifier's in is stepped on 1 us after release | at most 0.18 | 9.8986e-06 | V | ff_hot | 7.6389e-06 | 9.8986e-06 | met |
| 20 uA step into the amplifier's in, 3 us after release, to wake crossing 0.9 V | at most 200 | 81.713 | ns | ff_hot | 66.977 | 81.713 | met |
| current into the amplifier's in at which wake passes 0.9 V, ramped from 0 to 20 uA over 20 us after the blanking time | at least 7.5, at most 12.5 | 11.92 | uA | ff_hot | 9.5854 | 11.92 | met |
| rises of wake above 0.9 V with 5 uA held into the amplifier's in while pd is cycled three times, 2 us high and 5 us low | at most 0 | 0 | pulses | tt | 0 | 0 | met |
