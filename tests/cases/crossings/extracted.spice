* truma_amplifier, extracted by Magic
.subckt truma_amplifier vdd vss in out
X0 out__label3xt1 in__label2xt0 vss__label1xt0 vss__label1xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
Rw0 out__label3xn0 out__label3xt1 248.738
Rw1 in__label2xn4 in__label2xt0 17410.7
Cw0 in__label2xn4 out__label3xn0 9.62495e-16
Cw1 vss out__label3xn0 1.91281e-15
Rtie0 vdd vss 1m
.ends truma_amplifier
