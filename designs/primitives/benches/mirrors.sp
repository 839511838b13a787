mirrors bench: every grid mirror at 10 uA per input unit, input and output drains at 0.9 V
* typed out by mirrors.py beside this file; change the generator, not this deck
Vdd vdd 0 {vdd}
Vref ref 0 0.9

* mirror_nfet_01v8_lvt_1to1_nf1, drawn ratio 1
X1 in1 out1 s1 0 mirror_nfet_01v8_lvt_1to1_nf1
I1 vdd in1 1e-05
Vout1 out1 0 0.9
E1 s1 0 ref in1 10000

* mirror_nfet_01v8_lvt_1to1_nf2, drawn ratio 1
X2 in2 out2 s2 0 mirror_nfet_01v8_lvt_1to1_nf2
I2 vdd in2 1e-05
Vout2 out2 0 0.9
E2 s2 0 ref in2 10000

* mirror_nfet_01v8_lvt_1to1_nf3, drawn ratio 1
X3 in3 out3 s3 0 mirror_nfet_01v8_lvt_1to1_nf3
I3 vdd in3 1e-05
Vout3 out3 0 0.9
E3 s3 0 ref in3 10000

* mirror_nfet_01v8_lvt_1to1_nf4, drawn ratio 1
X4 in4 out4 s4 0 mirror_nfet_01v8_lvt_1to1_nf4
I4 vdd in4 1e-05
Vout4 out4 0 0.9
E4 s4 0 ref in4 10000

* mirror_nfet_01v8_lvt_1to1_nf5, drawn ratio 1
X5 in5 out5 s5 0 mirror_nfet_01v8_lvt_1to1_nf5
I5 vdd in5 1e-05
Vout5 out5 0 0.9
E5 s5 0 ref in5 10000

* mirror_nfet_01v8_lvt_1to1_nf6, drawn ratio 1
X6 in6 out6 s6 0 mirror_nfet_01v8_lvt_1to1_nf6
I6 vdd in6 1e-05
Vout6 out6 0 0.9
E6 s6 0 ref in6 10000

* mirror_nfet_01v8_lvt_1to1_nf7, drawn ratio 1
X7 in7 out7 s7 0 mirror_nfet_01v8_lvt_1to1_nf7
I7 vdd in7 1e-05
Vout7 out7 0 0.9
E7 s7 0 ref in7 10000

* mirror_nfet_01v8_lvt_1to1_nf8, drawn ratio 1
X8 in8 out8 s8 0 mirror_nfet_01v8_lvt_1to1_nf8
I8 vdd in8 1e-05
Vout8 out8 0 0.9
E8 s8 0 ref in8 10000

* mirror_nfet_01v8_lvt_1to2_nf1, drawn ratio 2
X9 in9 out9 s9 0 mirror_nfet_01v8_lvt_1to2_nf1
I9 vdd in9 1e-05
Vout9 out9 0 0.9
E9 s9 0 ref in9 10000

* mirror_nfet_01v8_lvt_1to2_nf2, drawn ratio 2
X10 in10 out10 s10 0 mirror_nfet_01v8_lvt_1to2_nf2
I10 vdd in10 1e-05
Vout10 out10 0 0.9
E10 s10 0 ref in10 10000

* mirror_nfet_01v8_lvt_1to2_nf3, drawn ratio 2
X11 in11 out11 s11 0 mirror_nfet_01v8_lvt_1to2_nf3
I11 vdd in11 1e-05
Vout11 out11 0 0.9
E11 s11 0 ref in11 10000

* mirror_nfet_01v8_lvt_1to2_nf4, drawn ratio 2
X12 in12 out12 s12 0 mirror_nfet_01v8_lvt_1to2_nf4
I12 vdd in12 1e-05
Vout12 out12 0 0.9
E12 s12 0 ref in12 10000

* mirror_nfet_01v8_lvt_1to2_nf5, drawn ratio 2
X13 in13 out13 s13 0 mirror_nfet_01v8_lvt_1to2_nf5
I13 vdd in13 1e-05
Vout13 out13 0 0.9
E13 s13 0 ref in13 10000

* mirror_nfet_01v8_lvt_1to2_nf6, drawn ratio 2
X14 in14 out14 s14 0 mirror_nfet_01v8_lvt_1to2_nf6
I14 vdd in14 1e-05
Vout14 out14 0 0.9
E14 s14 0 ref in14 10000

* mirror_nfet_01v8_lvt_1to2_nf7, drawn ratio 2
X15 in15 out15 s15 0 mirror_nfet_01v8_lvt_1to2_nf7
I15 vdd in15 1e-05
Vout15 out15 0 0.9
E15 s15 0 ref in15 10000

* mirror_nfet_01v8_lvt_1to2_nf8, drawn ratio 2
X16 in16 out16 s16 0 mirror_nfet_01v8_lvt_1to2_nf8
I16 vdd in16 1e-05
Vout16 out16 0 0.9
E16 s16 0 ref in16 10000

* mirror_nfet_01v8_lvt_1to4_nf1, drawn ratio 4
X17 in17 out17 s17 0 mirror_nfet_01v8_lvt_1to4_nf1
I17 vdd in17 1e-05
Vout17 out17 0 0.9
E17 s17 0 ref in17 10000

* mirror_nfet_01v8_lvt_1to4_nf2, drawn ratio 4
X18 in18 out18 s18 0 mirror_nfet_01v8_lvt_1to4_nf2
I18 vdd in18 1e-05
Vout18 out18 0 0.9
E18 s18 0 ref in18 10000

* mirror_nfet_01v8_lvt_1to4_nf3, drawn ratio 4
X19 in19 out19 s19 0 mirror_nfet_01v8_lvt_1to4_nf3
I19 vdd in19 1e-05
Vout19 out19 0 0.9
E19 s19 0 ref in19 10000

* mirror_nfet_01v8_lvt_1to4_nf4, drawn ratio 4
X20 in20 out20 s20 0 mirror_nfet_01v8_lvt_1to4_nf4
I20 vdd in20 1e-05
Vout20 out20 0 0.9
E20 s20 0 ref in20 10000

* mirror_nfet_01v8_lvt_1to4_nf5, drawn ratio 4
X21 in21 out21 s21 0 mirror_nfet_01v8_lvt_1to4_nf5
I21 vdd in21 1e-05
Vout21 out21 0 0.9
E21 s21 0 ref in21 10000

* mirror_nfet_01v8_lvt_1to4_nf6, drawn ratio 4
X22 in22 out22 s22 0 mirror_nfet_01v8_lvt_1to4_nf6
I22 vdd in22 1e-05
Vout22 out22 0 0.9
E22 s22 0 ref in22 10000

* mirror_nfet_01v8_lvt_1to4_nf7, drawn ratio 4
X23 in23 out23 s23 0 mirror_nfet_01v8_lvt_1to4_nf7
I23 vdd in23 1e-05
Vout23 out23 0 0.9
E23 s23 0 ref in23 10000

* mirror_nfet_01v8_lvt_1to4_nf8, drawn ratio 4
X24 in24 out24 s24 0 mirror_nfet_01v8_lvt_1to4_nf8
I24 vdd in24 1e-05
Vout24 out24 0 0.9
E24 s24 0 ref in24 10000

* mirror_pfet_01v8_lvt_1to1_nf1, drawn ratio 1
X25 in25 out25 s25 vdd mirror_pfet_01v8_lvt_1to1_nf1
I25 in25 0 1e-05
Vout25 out25 0 0.9
E25 s25 0 ref in25 10000

* mirror_pfet_01v8_lvt_1to1_nf2, drawn ratio 1
X26 in26 out26 s26 vdd mirror_pfet_01v8_lvt_1to1_nf2
I26 in26 0 1e-05
Vout26 out26 0 0.9
E26 s26 0 ref in26 10000

* mirror_pfet_01v8_lvt_1to1_nf3, drawn ratio 1
X27 in27 out27 s27 vdd mirror_pfet_01v8_lvt_1to1_nf3
I27 in27 0 1e-05
Vout27 out27 0 0.9
E27 s27 0 ref in27 10000

* mirror_pfet_01v8_lvt_1to1_nf4, drawn ratio 1
X28 in28 out28 s28 vdd mirror_pfet_01v8_lvt_1to1_nf4
I28 in28 0 1e-05
Vout28 out28 0 0.9
E28 s28 0 ref in28 10000

* mirror_pfet_01v8_lvt_1to1_nf5, drawn ratio 1
X29 in29 out29 s29 vdd mirror_pfet_01v8_lvt_1to1_nf5
I29 in29 0 1e-05
Vout29 out29 0 0.9
E29 s29 0 ref in29 10000

* mirror_pfet_01v8_lvt_1to1_nf6, drawn ratio 1
X30 in30 out30 s30 vdd mirror_pfet_01v8_lvt_1to1_nf6
I30 in30 0 1e-05
Vout30 out30 0 0.9
E30 s30 0 ref in30 10000

* mirror_pfet_01v8_lvt_1to1_nf7, drawn ratio 1
X31 in31 out31 s31 vdd mirror_pfet_01v8_lvt_1to1_nf7
I31 in31 0 1e-05
Vout31 out31 0 0.9
E31 s31 0 ref in31 10000

* mirror_pfet_01v8_lvt_1to1_nf8, drawn ratio 1
X32 in32 out32 s32 vdd mirror_pfet_01v8_lvt_1to1_nf8
I32 in32 0 1e-05
Vout32 out32 0 0.9
E32 s32 0 ref in32 10000

* mirror_pfet_01v8_lvt_1to2_nf1, drawn ratio 2
X33 in33 out33 s33 vdd mirror_pfet_01v8_lvt_1to2_nf1
I33 in33 0 1e-05
Vout33 out33 0 0.9
E33 s33 0 ref in33 10000

* mirror_pfet_01v8_lvt_1to2_nf2, drawn ratio 2
X34 in34 out34 s34 vdd mirror_pfet_01v8_lvt_1to2_nf2
I34 in34 0 1e-05
Vout34 out34 0 0.9
E34 s34 0 ref in34 10000

* mirror_pfet_01v8_lvt_1to2_nf3, drawn ratio 2
X35 in35 out35 s35 vdd mirror_pfet_01v8_lvt_1to2_nf3
I35 in35 0 1e-05
Vout35 out35 0 0.9
E35 s35 0 ref in35 10000

* mirror_pfet_01v8_lvt_1to2_nf4, drawn ratio 2
X36 in36 out36 s36 vdd mirror_pfet_01v8_lvt_1to2_nf4
I36 in36 0 1e-05
Vout36 out36 0 0.9
E36 s36 0 ref in36 10000

* mirror_pfet_01v8_lvt_1to2_nf5, drawn ratio 2
X37 in37 out37 s37 vdd mirror_pfet_01v8_lvt_1to2_nf5
I37 in37 0 1e-05
Vout37 out37 0 0.9
E37 s37 0 ref in37 10000

* mirror_pfet_01v8_lvt_1to2_nf6, drawn ratio 2
X38 in38 out38 s38 vdd mirror_pfet_01v8_lvt_1to2_nf6
I38 in38 0 1e-05
Vout38 out38 0 0.9
E38 s38 0 ref in38 10000

* mirror_pfet_01v8_lvt_1to2_nf7, drawn ratio 2
X39 in39 out39 s39 vdd mirror_pfet_01v8_lvt_1to2_nf7
I39 in39 0 1e-05
Vout39 out39 0 0.9
E39 s39 0 ref in39 10000

* mirror_pfet_01v8_lvt_1to2_nf8, drawn ratio 2
X40 in40 out40 s40 vdd mirror_pfet_01v8_lvt_1to2_nf8
I40 in40 0 1e-05
Vout40 out40 0 0.9
E40 s40 0 ref in40 10000

* mirror_pfet_01v8_lvt_1to4_nf1, drawn ratio 4
X41 in41 out41 s41 vdd mirror_pfet_01v8_lvt_1to4_nf1
I41 in41 0 1e-05
Vout41 out41 0 0.9
E41 s41 0 ref in41 10000

* mirror_pfet_01v8_lvt_1to4_nf2, drawn ratio 4
X42 in42 out42 s42 vdd mirror_pfet_01v8_lvt_1to4_nf2
I42 in42 0 1e-05
Vout42 out42 0 0.9
E42 s42 0 ref in42 10000

* mirror_pfet_01v8_lvt_1to4_nf3, drawn ratio 4
X43 in43 out43 s43 vdd mirror_pfet_01v8_lvt_1to4_nf3
I43 in43 0 1e-05
Vout43 out43 0 0.9
E43 s43 0 ref in43 10000

* mirror_pfet_01v8_lvt_1to4_nf4, drawn ratio 4
X44 in44 out44 s44 vdd mirror_pfet_01v8_lvt_1to4_nf4
I44 in44 0 1e-05
Vout44 out44 0 0.9
E44 s44 0 ref in44 10000

* mirror_pfet_01v8_lvt_1to4_nf5, drawn ratio 4
X45 in45 out45 s45 vdd mirror_pfet_01v8_lvt_1to4_nf5
I45 in45 0 1e-05
Vout45 out45 0 0.9
E45 s45 0 ref in45 10000

* mirror_pfet_01v8_lvt_1to4_nf6, drawn ratio 4
X46 in46 out46 s46 vdd mirror_pfet_01v8_lvt_1to4_nf6
I46 in46 0 1e-05
Vout46 out46 0 0.9
E46 s46 0 ref in46 10000

* mirror_pfet_01v8_lvt_1to4_nf7, drawn ratio 4
X47 in47 out47 s47 vdd mirror_pfet_01v8_lvt_1to4_nf7
I47 in47 0 1e-05
Vout47 out47 0 0.9
E47 s47 0 ref in47 10000

* mirror_pfet_01v8_lvt_1to4_nf8, drawn ratio 4
X48 in48 out48 s48 vdd mirror_pfet_01v8_lvt_1to4_nf8
I48 in48 0 1e-05
Vout48 out48 0 0.9
E48 s48 0 ref in48 10000

* mirror_nfet_01v8_lvt_trim_nf4, drawn ratio 0.975
X49 in49 out49 s49 0 mirror_nfet_01v8_lvt_trim_nf4
I49 vdd in49 1e-05
Vout49 out49 0 0.9
E49 s49 0 ref in49 10000

* mirror_pfet_01v8_lvt_trim_nf4, drawn ratio 0.975
X50 in50 out50 s50 vdd mirror_pfet_01v8_lvt_trim_nf4
I50 in50 0 1e-05
Vout50 out50 0 0.9
E50 s50 0 ref in50 10000

* mirror_nfet_01v8_1to1_nf2, drawn ratio 1
X51 in51 out51 s51 0 mirror_nfet_01v8_1to1_nf2
I51 vdd in51 1e-05
Vout51 out51 0 0.9
E51 s51 0 ref in51 10000

* mirror_nfet_01v8_1to2_nf2, drawn ratio 2
X52 in52 out52 s52 0 mirror_nfet_01v8_1to2_nf2
I52 vdd in52 1e-05
Vout52 out52 0 0.9
E52 s52 0 ref in52 10000

* mirror_nfet_01v8_1to4_nf2, drawn ratio 4
X53 in53 out53 s53 0 mirror_nfet_01v8_1to4_nf2
I53 vdd in53 1e-05
Vout53 out53 0 0.9
E53 s53 0 ref in53 10000

* mirror_pfet_01v8_1to1_nf2, drawn ratio 1
X54 in54 out54 s54 vdd mirror_pfet_01v8_1to1_nf2
I54 in54 0 1e-05
Vout54 out54 0 0.9
E54 s54 0 ref in54 10000

* mirror_pfet_01v8_1to2_nf2, drawn ratio 2
X55 in55 out55 s55 vdd mirror_pfet_01v8_1to2_nf2
I55 in55 0 1e-05
Vout55 out55 0 0.9
E55 s55 0 ref in55 10000

* mirror_pfet_01v8_1to4_nf2, drawn ratio 4
X56 in56 out56 s56 vdd mirror_pfet_01v8_1to4_nf2
I56 in56 0 1e-05
Vout56 out56 0 0.9
E56 s56 0 ref in56 10000

.control
set num_threads=1
op
let error = 100 * (-i(Vout1) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout2) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout3) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout4) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout5) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout6) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout7) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout8) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout9) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout10) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout11) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout12) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout13) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout14) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout15) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout16) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout17) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout18) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout19) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout20) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout21) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout22) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout23) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout24) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout25) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout26) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout27) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout28) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout29) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout30) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout31) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout32) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout33) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout34) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout35) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout36) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout37) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout38) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout39) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout40) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout41) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout42) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout43) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout44) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout45) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout46) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout47) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout48) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout49) / (1e-05 * 0.975) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout50) / (1e-05 * 0.975) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout51) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout52) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (-i(Vout53) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout54) / (1e-05 * 1) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout55) / (1e-05 * 2) - 1)
echo "ratio_error_pct = $&error"
let error = 100 * (i(Vout56) / (1e-05 * 4) - 1)
echo "ratio_error_pct = $&error"
.endc
.end
