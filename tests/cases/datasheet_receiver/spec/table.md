| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rises of wake above 0.9 V with no input current while pd is cycled three times, 2 us high and 5 us low | at most 0 | 0 | pulses | tt | 0 | 0 | met |
| wake at the end of the run, 20 uA into the amplifier's in from 1 us after release | at least 1.62 | 1.8 | V | ff_hot | 1.8 | 1.8 | met |
| highest wake after 5 uA into the amplifier's in is stepped on 1 us after release | at most 0.18 | 8.2333e-06 | V | tt | 7.6248e-06 | 8.2333e-06 | met |
| 20 uA step into the amplifier's in, 3 us after release, to wake crossing 0.9 V | at most 200 | 81.728 | ns | ff_hot | 67.124 | 81.728 | met |
| current into the amplifier's in at which wake passes 0.9 V, ramped from 0 to 20 uA over 20 us after the blanking time | at least 7.5, at most 12.5 | 11.868 | uA | ff_hot | 9.5169 | 11.868 | met |
| rises of wake above 0.9 V with 5 uA held into the amplifier's in while pd is cycled three times, 2 us high and 5 us low | at most 0 | 0 | pulses | tt | 0 | 0 | met |
| current into the amplifier's in at which wake passes 0.9 V, mean plus and minus 3 sigma over 20 fixed-seed samples of both blocks | at least 7.5, at most 12.5 |  | uA |  |  |  | not measured |
| 20 uA step into the amplifier's in to wake crossing 0.9 V, every one of 20 fixed-seed samples of both blocks | at most 200 |  | ns |  |  |  | not measured |
| 20 uA held into the amplifier's in through power-down, release of pd to wake crossing 0.9 V | at most 1100 |  | ns |  |  |  | not measured |
| vdd current of both blocks plus the magnitudes of the vcm and in currents in power-down, the comparator driving the amplifier's mute, with 0 and 20 uA into in | at most 200 |  | nA |  |  |  | not measured |
