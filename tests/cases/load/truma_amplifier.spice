* a stand-in for the extracted truma_amplifier, written for tests/test_load.py: 330 kOhm and 0.3 pF from out to vcm
* iref and in get a path to ground, since ngspice gives an admittance of zero after a singular operating point
.subckt truma_amplifier vdd vss iref vcm pd in out h g5 g7 pcascode ncascode
Rout out vcm 330k
Cout out vcm 0.3p
Rref iref vss 100k
Rin in vcm 1k
.ends truma_amplifier
