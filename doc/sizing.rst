Amplifier sizing
================

The core of ``truma_amplifier`` is sized by ``make sizing`` (``python -m truma.sizing``), which follows the method of *Problems and Properties of a Current Amplifier When Realized in Ultra Deep Sub-micron Technology*, section 3, with ngspice and the kit's LVT devices. It writes ``designs/amplifier/sizes.toml``, from which the amplifier description builds its subcircuit, and this document. Every figure names the ngspice run that made it, and the runs lie in ``build/sizing/RUN/``.

Devices
-------

Currents are those of run ``final_tt`` (tt, 27 C). Widths are per finger, in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - w
     - Fingers
     - l
     - Current (uA)
   * - M1
     - ``nfet_01v8_lvt``
     - 2.095
     - 4
     - 0.5
     - 71.7
   * - M2
     - ``nfet_01v8_lvt``
     - 2.095
     - 1
     - 0.5
     - 19.3
   * - M3
     - ``pfet_01v8_lvt``
     - 4.425
     - 12
     - 0.5
     - 71.7
   * - M4
     - ``pfet_01v8_lvt``
     - 4.425
     - 3
     - 0.5
     - 19.1
   * - M5
     - ``pfet_01v8_lvt``
     - 4.98
     - 57
     - 0.5
     - 75.9
   * - M6
     - ``pfet_01v8_lvt``
     - 5.095
     - 64
     - 0.5
     - 85.8
   * - M7
     - ``nfet_01v8_lvt``
     - 4.79
     - 19
     - 1
     - 76.4
   * - M8
     - ``nfet_01v8_lvt``
     - 4.855
     - 21
     - 1
     - 85.8
   * - M9
     - ``pfet_01v8``
     - 5
     - 12
     - 1
     - 19.3
   * - M10
     - ``pfet_01v8``
     - 5
     - 12
     - 1
     - 20.3
   * - M11
     - ``nfet_01v8``
     - 2
     - 16
     - 1
     - 19.1
   * - M12
     - ``nfet_01v8``
     - 2
     - 8
     - 1
     - 10.0
   * - M13
     - ``nfet_01v8``
     - 2
     - 16
     - 1
     - 20.3
   * - MS
     - ``nfet_01v8_lvt``
     - 5
     - 24
     - 0.35
     - 0.0
   * - MH
     - ``pfet_01v8``
     - 5
     - 16
     - 0.5
     - 166.3
   * - M6C
     - ``pfet_01v8_lvt``
     - 5
     - 21
     - 0.75
     - 85.8
   * - M6R
     - ``pfet_01v8_lvt``
     - 5
     - 1
     - 0.75
     - 4.2
   * - M8C
     - ``nfet_01v8_lvt``
     - 5
     - 21
     - 0.5
     - 85.8
   * - M8R
     - ``nfet_01v8_lvt``
     - 5
     - 1
     - 0.5
     - 4.6
   * - MT5
     - ``pfet_01v8_lvt``
     - 4.98
     - 3
     - 0.5
     - 4.6
   * - MT7
     - ``nfet_01v8_lvt``
     - 4.79
     - 1
     - 1
     - 4.2
   * - MF
     - ``nfet_01v8_lvt``
     - 5
     - 4
     - 0.5
     - 71.7
   * - MPI
     - ``pfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MNI
     - ``nfet_01v8``
     - 0.5
     - 1
     - 0.15
     - 0.0
   * - MG5N
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MG5P
     - ``pfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MG7
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MG1
     - ``nfet_01v8_lvt``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MG3
     - ``nfet_01v8_lvt``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MX
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MGCN
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MGCP
     - ``pfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MGC8
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MR
     - ``nfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MRP
     - ``pfet_01v8``
     - 1
     - 1
     - 0.15
     - 0.0
   * - MCP
     - ``pfet_01v8``
     - 5
     - 6
     - 4
     - 0.0
   * - MCN
     - ``nfet_01v8``
     - 5
     - 6
     - 4
     - 0.0
   * - MSE
     - ``nfet_01v8``
     - 0.42
     - 1
     - 0.15
     - 0.0
   * - MSI
     - ``nfet_01v8``
     - 0.42
     - 1
     - 2
     - 0.0

M1 is four units of M2 and M3 four units of M4 in one array each, so the bias branch carries a quarter of the input branch. M5 to M8 are drawn as two mirrors, M10 and M9 as a third, and M12, M11 and M13 as one array of 2.5 uA units. M6C and M8C are the cascodes of M6 and M8, each drawn in one array with its replica diode (M6R, M8R), and MT5 and MT7 are the taps, fingers of M5 and M7, that feed the replicas. The input switch (MS) is the one ``nfet_01v8_lvt`` pass device of the architecture. The header (MH) is the ``pfet_01v8`` that feeds H, sized for headroom and, at l = 0.5 um, for its leakage in power-down. The power-down and start-up devices that follow are not sized by the method; their sizes are fixed in the description.

Steps
-----

Input devices
~~~~~~~~~~~~~

Runs ``curve_nfet_01v8_lvt_l500`` and ``curve_pfet_01v8_lvt_l500`` sweep VGS of one 2 um unit finger of each device at VDS = 0.9 V, VSB = 0, l = 0.5 um, tt and 27 C.

.. image:: sizing_curves.svg

Veff of M1 and M3 is set to 10 % of VDD, 0.180 V, the lowest that the method allows, because every other choice costs headroom at ss and -40 C (R4). At that Veff the sweeps give:

.. list-table::
   :header-rows: 1

   * - Device
     - VGS (V)
     - gm/W (uS/um)
     - ID/W (uA/um)
     - gmb/gm
   * - ``nfet_01v8_lvt``
     - 0.702
     - 93.73
     - 9.558
     - 0.169
   * - ``pfet_01v8_lvt``
     - 0.554
     - 18.13
     - 2.109
     - 0.208

The mean gmb/gm of 0.189 gives 2 (1 + gmb/gm) = 2.378, nearer to 2.2 than to 2.0, so F = 2.2.

The core's target input resistance is 600 Ohm, a little over half of the 1 kOhm row, so that the input switch, the rise of the core at the low supply and with ``vcm`` at 0.95 V (802 against 556 Ohm on the unsized schematic, the architecture, Power-down and start-up) and up to 10 % from extraction fit within the row. gm = 1/(F Ri) = 0.758 mS gives W1 = 8.08 um and ID = 77.3 uA. The bias array takes whole 2.5 uA units, and M1 carries less than four times M2 because its VDS is lower (3.75 times in run ``current_tt``), so the units of M11 and M13 are set for that ratio. The input branch then carries 71.7 uA.

gm1 and gm3 are equalised by a sweep of W3 at tt, with M5 to M8 held at four times the width of M3 and M1 so that M3 saturates during the sweep:

.. list-table::
   :header-rows: 1

   * - W3 (um)
     - gm1 (mS)
     - gm3 (mS)
   * - 30.32
     - 0.7116
     - 0.5509
   * - 32.24
     - 0.7125
     - 0.5677
   * - 34.12
     - 0.7133
     - 0.5833
   * - 36.04
     - 0.7139
     - 0.5984
   * - 37.92
     - 0.7145
     - 0.6125
   * - 39.80
     - 0.7150
     - 0.6260
   * - 41.70
     - 0.7167
     - 0.6272
   * - 43.62
     - 0.7172
     - 0.6399
   * - 45.48
     - 0.7176
     - 0.6517
   * - 47.40
     - 0.7179
     - 0.6634
   * - 49.32
     - 0.7182
     - 0.6746
   * - 51.18
     - 0.7185
     - 0.6852
   * - 53.10
     - 0.7188
     - 0.6957

The kept width gives gm1 = 0.7188 mS and gm3 = 0.6957 mS (run ``equalise12_tt``).

Bias devices
~~~~~~~~~~~~

The bias devices take the least widths for which every bias device keeps 50 mV of VDS minus VDSAT at every corner. The worst margin of each over the three corners is:

.. list-table::
   :header-rows: 1

   * - M11 to M13 fingers a unit
     - M10, M9 fingers
     - M9 (mV)
     - M11 (mV)
     - Runs
   * - 1
     - 4
     - 17
     - 47
     - ``bias00_tt`` to ``bias00_ff_hot``
   * - 2
     - 8
     - 49
     - 65
     - ``bias01_tt`` to ``bias01_ff_hot``
   * - 3
     - 12
     - 64
     - 73
     - ``bias02_tt`` to ``bias02_ff_hot``
   * - 4
     - 16
     - 72
     - 78
     - ``bias03_tt`` to ``bias03_ff_hot``
   * - 6
     - 24
     - 82
     - 83
     - ``bias04_tt`` to ``bias04_ff_hot``
   * - 8
     - 32
     - 88
     - 86
     - ``bias05_tt`` to ``bias05_ff_hot``
   * - 12
     - 48
     - 95
     - 90
     - ``bias06_tt`` to ``bias06_ff_hot``
   * - 16
     - 64
     - 99
     - 92
     - ``bias07_tt`` to ``bias07_ff_hot``

Output mirrors
~~~~~~~~~~~~~~

M5 and M7 start as M3 and M1, and M6 and M8 equal them by eq. (1) for a gain of 1. Their W/L and length are then raised. M5 sets the headroom of M1 and M7 that of M3, so the options of each mirror are swept for the margin of that device at every corner, with the other mirror at its largest option. W/L is given as a factor over the input device:

.. list-table::
   :header-rows: 1

   * - M5, M6 W/L factor
     - l (um)
     - Least margin of M1 (mV)
     - Runs
   * - 2
     - 0.5
     - 60
     - ``mirrors_pmos00_tt to mirrors_pmos00_ff_hot``
   * - 3
     - 0.5
     - 83
     - ``mirrors_pmos01_tt to mirrors_pmos01_ff_hot``
   * - 4
     - 0.5
     - 99
     - ``mirrors_pmos02_tt to mirrors_pmos02_ff_hot``
   * - 6
     - 0.5
     - 120
     - ``mirrors_pmos03_tt to mirrors_pmos03_ff_hot``
   * - 8
     - 0.5
     - 135
     - ``mirrors_pmos04_tt to mirrors_pmos04_ff_hot``
   * - 2
     - 0.75
     - 28
     - ``mirrors_pmos05_tt to mirrors_pmos05_ff_hot``
   * - 3
     - 0.75
     - 51
     - ``mirrors_pmos06_tt to mirrors_pmos06_ff_hot``
   * - 4
     - 0.75
     - 66
     - ``mirrors_pmos07_tt to mirrors_pmos07_ff_hot``
   * - 6
     - 0.75
     - 87
     - ``mirrors_pmos08_tt to mirrors_pmos08_ff_hot``
   * - 8
     - 0.75
     - 102
     - ``mirrors_pmos09_tt to mirrors_pmos09_ff_hot``

.. list-table::
   :header-rows: 1

   * - M7, M8 W/L factor
     - l (um)
     - Least margin of M3 (mV)
     - Runs
   * - 2
     - 0.5
     - 95
     - ``mirrors_nmos00_tt to mirrors_nmos00_ff_hot``
   * - 4
     - 0.5
     - 147
     - ``mirrors_nmos01_tt to mirrors_nmos01_ff_hot``
   * - 6
     - 0.5
     - 166
     - ``mirrors_nmos02_tt to mirrors_nmos02_ff_hot``
   * - 8
     - 0.5
     - 179
     - ``mirrors_nmos03_tt to mirrors_nmos03_ff_hot``
   * - 12
     - 0.5
     - 196
     - ``mirrors_nmos04_tt to mirrors_nmos04_ff_hot``
   * - 16
     - 0.5
     - 207
     - ``mirrors_nmos05_tt to mirrors_nmos05_ff_hot``
   * - 2
     - 0.75
     - 117
     - ``mirrors_nmos06_tt to mirrors_nmos06_ff_hot``
   * - 4
     - 0.75
     - 169
     - ``mirrors_nmos07_tt to mirrors_nmos07_ff_hot``
   * - 6
     - 0.75
     - 189
     - ``mirrors_nmos08_tt to mirrors_nmos08_ff_hot``
   * - 8
     - 0.75
     - 202
     - ``mirrors_nmos09_tt to mirrors_nmos09_ff_hot``
   * - 12
     - 0.75
     - 219
     - ``mirrors_nmos10_tt to mirrors_nmos10_ff_hot``
   * - 16
     - 0.75
     - 230
     - ``mirrors_nmos11_tt to mirrors_nmos11_ff_hot``
   * - 2
     - 1
     - 130
     - ``mirrors_nmos12_tt to mirrors_nmos12_ff_hot``
   * - 4
     - 1
     - 181
     - ``mirrors_nmos13_tt to mirrors_nmos13_ff_hot``
   * - 6
     - 1
     - 201
     - ``mirrors_nmos14_tt to mirrors_nmos14_ff_hot``
   * - 8
     - 1
     - 214
     - ``mirrors_nmos15_tt to mirrors_nmos15_ff_hot``
   * - 12
     - 1
     - 231
     - ``mirrors_nmos16_tt to mirrors_nmos16_ff_hot``
   * - 16
     - 1
     - 242
     - ``mirrors_nmos17_tt to mirrors_nmos17_ff_hot``
   * - 2
     - 1.5
     - 140
     - ``mirrors_nmos18_tt to mirrors_nmos18_ff_hot``
   * - 4
     - 1.5
     - 191
     - ``mirrors_nmos19_tt to mirrors_nmos19_ff_hot``
   * - 6
     - 1.5
     - 215
     - ``mirrors_nmos20_tt to mirrors_nmos20_ff_hot``
   * - 8
     - 1.5
     - 227
     - ``mirrors_nmos21_tt to mirrors_nmos21_ff_hot``
   * - 12
     - 1.5
     - 244
     - ``mirrors_nmos22_tt to mirrors_nmos22_ff_hot``
   * - 16
     - 1.5
     - 255
     - ``mirrors_nmos23_tt to mirrors_nmos23_ff_hot``

Pairs of passing options are tried in order of the PMOS mirror's area, each with the least NMOS option of at least 0.5 times that area, because the PMOS mirror carries most of the mismatch. A pair must keep every device at 50 mV of margin and the bandwidth at 140 MHz or more at every corner, which leaves room for extraction (it took 16 % at tt and ff_hot in the layout of the amplifier). Each such pair is judged by 40 fixed-seed Monte Carlo samples at tt (seeds 1 to 40) until 3 sigma is at most 4.5 uA, which leaves 0.5 uA of the 5 uA row to the trim, and otherwise the pair with the least sigma is kept. The mean is left to the trim.

.. list-table::
   :header-rows: 1

   * - M5, M6
     - M7, M8
     - Gate area (um2)
     - Least margin (mV)
     - Least bandwidth (MHz)
     - Offset mean / sigma (uA)
     - Runs
   * - 2 at 0.5
     - 2 at 1
     - 173
     - 63
     - 242
     - -11.29 / 2.11
     - ``pair00_tt to pair00_ff_hot``
   * - 3 at 0.5
     - 12 at 0.5
     - 260
     - 64
     - 216
     - -12.16 / 2.45
     - ``pair01_tt to pair01_ff_hot``
   * - 4 at 0.5
     - 6 at 0.75
     - 326
     - 64
     - 190
     - -15.89 / 2.23
     - ``pair02_tt to pair02_ff_hot``
   * - 6 at 0.5
     - 6 at 1
     - 520
     - 64
     - 144
     - -19.18 / 1.53
     - ``pair03_tt to pair03_ff_hot``
   * - 3 at 0.75
     - 6 at 1
     - 560
     - 52
     - 125
     - not run
     - ``pair04_tt to pair04_ff_hot``
   * - 8 at 0.5
     - 12 at 0.75
     - 651
     - 64
     - 127
     - not run
     - ``pair05_tt to pair05_ff_hot``
   * - 4 at 0.75
     - 8 at 1
     - 746
     - 64
     - 107
     - not run
     - ``pair06_tt to pair06_ff_hot``
   * - 6 at 0.75
     - 12 at 1
     - 1119
     - 64
     - 83
     - not run
     - ``pair07_tt to pair07_ff_hot``
   * - 8 at 0.75
     - 16 at 1
     - 1492
     - 64
     - 67
     - not run
     - ``pair08_tt to pair08_ff_hot``

The kept pair gives 3 sigma = 4.59 uA, over the budget of 4.5 uA (runs ``offset03_tt_seed01 to offset03_tt_seed40``).

Input switch
~~~~~~~~~~~~

The switch is swept over l = 0.35 and 0.5 um and 8 to 32 fingers of 5 um. A switch passes when the whole input stays at 875 Ohm or less at every corner, at ss, -40 C and 1.71 V, and at 1.71 V with 0.95 V on ``vcm`` at tt, ss and ff, each at -40 C and 85 C, and the bandwidth stays at 125 MHz or more at the three corners. With ``vcm`` at 0.95 V the switch's gate drive is least, so those cases bind. ``signoff sim`` of the first layout (commit 8f8143f, with the 60 um switch) gave 68 to 77 Ohm more whole input and 18 % less bandwidth on the extracted netlist than on the schematic, at the three corners and at ss_cold with 1.71 V and 0.95 V on ``vcm``. The limits leave 12.5 % of the row to extraction, and the bandwidth floor is the row's 100 MHz with those 18 %. The narrowest passing switch of each length is kept, and of those the one with the most bandwidth. The resistances are those at ``in`` at 1 MHz.

.. list-table::
   :header-rows: 1

   * - l (um)
     - W (um)
     - Worst at the corners (Ohm)
     - Worst at 1.71 V (Ohm)
     - Least bandwidth (MHz)
     - Passes
     - Runs
   * - 0.35
     - 40
     - 746
     - 1263 (ss_cold_1v71_0v95)
     - 157
     - no
     - ``switch00_tt`` to ``switch00_ff_cold_1v71_0v95``
   * - 0.35
     - 60
     - 699
     - 1059 (ss_cold_1v71_0v95)
     - 151
     - no
     - ``switch01_tt`` to ``switch01_ff_cold_1v71_0v95``
   * - 0.35
     - 80
     - 675
     - 957 (ss_cold_1v71_0v95)
     - 146
     - no
     - ``switch02_tt`` to ``switch02_ff_cold_1v71_0v95``
   * - 0.35
     - 100
     - 661
     - 895 (ss_cold_1v71_0v95)
     - 142
     - no
     - ``switch03_tt`` to ``switch03_ff_cold_1v71_0v95``
   * - 0.35
     - 120
     - 651
     - 854 (ss_cold_1v71_0v95)
     - 138
     - yes
     - ``switch04_tt`` to ``switch04_ff_cold_1v71_0v95``
   * - 0.35
     - 140
     - 644
     - 825 (ss_cold_1v71_0v95)
     - 135
     - yes
     - ``switch05_tt`` to ``switch05_ff_cold_1v71_0v95``
   * - 0.35
     - 160
     - 639
     - 803 (ss_cold_1v71_0v95)
     - 132
     - yes
     - ``switch06_tt`` to ``switch06_ff_cold_1v71_0v95``
   * - 0.5
     - 40
     - 798
     - 1301 (ss_cold_1v71_0v95)
     - 151
     - no
     - ``switch07_tt`` to ``switch07_ff_cold_1v71_0v95``
   * - 0.5
     - 60
     - 733
     - 1084 (ss_cold_1v71_0v95)
     - 144
     - no
     - ``switch08_tt`` to ``switch08_ff_cold_1v71_0v95``
   * - 0.5
     - 80
     - 701
     - 976 (ss_cold_1v71_0v95)
     - 139
     - no
     - ``switch09_tt`` to ``switch09_ff_cold_1v71_0v95``
   * - 0.5
     - 100
     - 682
     - 911 (ss_cold_1v71_0v95)
     - 134
     - no
     - ``switch10_tt`` to ``switch10_ff_cold_1v71_0v95``
   * - 0.5
     - 120
     - 669
     - 867 (ss_cold_1v71_0v95)
     - 130
     - yes
     - ``switch11_tt`` to ``switch11_ff_cold_1v71_0v95``
   * - 0.5
     - 140
     - 659
     - 840 (ss_hot_1v71_0v95)
     - 127
     - yes
     - ``switch12_tt`` to ``switch12_ff_cold_1v71_0v95``
   * - 0.5
     - 160
     - 652
     - 822 (ss_hot_1v71_0v95)
     - 125
     - no
     - ``switch13_tt`` to ``switch13_ff_cold_1v71_0v95``

The narrowest passing switches are 120 um at l = 0.35 um (138 MHz) and 120 um at l = 0.5 um (130 MHz), so the switch is 120 um at l = 0.35 um, in 24 fingers.

Output current
~~~~~~~~~~~~~~

With no input the output current must stay within 2.5 uA of zero at every corner and at 1.71 V with 0.95 V and 1.89 V with 0.85 V on ``vcm``, and the sizing aims at 1 uA. M5 and M6 run in weak inversion, where the drain voltage changes the current through drain-induced barrier lowering. Without cascodes M5 sits at VSG5 and M6 at ``vdd`` minus ``out``, so a trim at tt holds nowhere else. Each remedy below is zeroed at tt by one output width and then run at every case, in uA:

.. list-table::
   :header-rows: 1

   * - Mirrors
     - ss_cold
     - ff_hot
     - tt_1v71_0v95
     - ss_cold_1v71_0v95
     - ff_hot_1v71_0v95
     - tt_1v89_0v85
     - ss_cold_1v89_0v85
     - ff_hot_1v89_0v85
     - Bandwidth (MHz)
     - Least margin of M1 (mV)
     - Runs
   * - M5, M6 at l = 0.5 um
     - +8.46
     - +1.42
     - +10.13
     - +10.30
     - +6.27
     - +0.84
     - +3.14
     - -4.15
     - 151 to 167
     - 124
     - ``attempt00_tt`` to ``attempt00_ff_hot_1v89_0v85``
   * - M5, M6 at l = 1 um
     - +2.91
     - -2.54
     - +3.18
     - +4.59
     - +0.38
     - -2.65
     - -0.26
     - -5.52
     - 84 to 103
     - 42
     - ``attempt01_tt`` to ``attempt01_ff_hot_1v89_0v85``
   * - M5, M6 at l = 1 um, half the fingers
     - +1.84
     - -2.25
     - +2.51
     - +3.43
     - +0.33
     - -2.64
     - -0.93
     - -4.79
     - 109 to 130
     - 2
     - ``attempt02_tt`` to ``attempt02_ff_hot_1v89_0v85``
   * - M6 three units to four of M5
     - +7.29
     - -10.45
     - +5.48
     - +10.40
     - -3.79
     - -6.39
     - +1.52
     - -17.36
     - 149 to 165
     - 124
     - ``attempt03_tt`` to ``attempt03_ff_hot_1v89_0v85``

The drift, the largest distance from the value at tt, is 10.40 uA at l = 0.5 um. Doubling the length of M5 and M6 gives 5.94 uA with 84 MHz at the worst corner, and 4.81 uA with 109 MHz on half the fingers, where M1 keeps 2 mV. Trimming M6 by finger count in place of finger width gives 17.36 uA. None of these reaches the aim, so the mirrors are cascoded.

The plan's wide-swing mirror puts a cascode in series with M5 as well, with G5 left at VSG5, so VSG5 must hold the drain voltage of M5 and the saturation of its cascode. At ff_hot VSG5 is 0.230 V (run ``attempt00_ff_hot``), against 0.2 V for M5, a VDSAT of the cascode of at least 0.110 V (up to 0.242 V over the options below) and 50 mV of margin, 0.360 V in all. A narrower M5 raises VSG5 at ss_cold as well, where M1 keeps only its margin in the table above, so the wide-swing mirror is dropped.

The cascodes are kept on the outputs alone. Each cascode gate is set by a replica diode of the cascode, of the same unit and current density, whose source stands on the diode node of the mirror (G5 for M6, G7 for M8). The cascode's source then sits at the diode node, so M6 runs at the drain voltage of M5 and M8 at that of M7 at every corner, supply and ``vcm``. The replica currents are taps of the mirrors themselves, fingers of M7 for the PMOS replica and of M5 for the NMOS replica, so that the currents follow the branch current, which the corners and the supply move by a third. One finger of M5 carries 1.13 uA and one of M7 3.43 uA at tt with equal mirror widths (run ``density_tt``), and the cascode counts follow from them. Each tap adds its current to the diode node of the other mirror, about equally on both sides, so the output current is nearly unchanged and the gain falls by the tap fraction, which the trim restores. A MOS capacitor of about 1 pF on each cascode gate (MCP and MCN, fixed in the description) holds the gate at high frequency, where the replica's own 1/gm would let it follow the diode node.

An option passes when every device keeps 50 mV of VDS minus VDSAT at the corners and every device of the output branch at the crossings too, M5 to M8 keep at least 0.2 V of drain voltage, and the bandwidth is at least 125 MHz and the supply at most 230 uA at the corners, with M6 and M8 as wide as M5 and M7. The trim that follows takes input fingers away, so it only raises the bandwidth. Of the passing options, those with at most 3.5 uS of output conductance at the corners are preferred, then those within the aim of the output current's value at tt, and of them the one with the most bandwidth is kept. The drift is the largest distance of the output current from its value at tt over the cases above.

.. list-table::
   :header-rows: 1

   * - l of M6C, M8C (um)
     - M6C fingers
     - M8C fingers
     - Replica fingers
     - Taps of M7, M5
     - Least margin (mV)
     - Least drain (V)
     - Output conductance (uS)
     - Least bandwidth (MHz)
     - Supply (uA)
     - Drift (uA)
     - Passes
     - Runs
   * - 0.5, 0.5
     - 21
     - 21
     - 1
     - 1, 3
     - 64
     - 0.231
     - 3.59
     - 133
     - 217
     - 1.50
     - yes
     - ``cascode00_tt`` to ``cascode00_ff_hot_1v89_0v85``
   * - 0.5, 0.5
     - 42
     - 43
     - 2
     - 1, 3
     - 64
     - 0.231
     - 3.64
     - 122
     - 218
     - 1.55
     - no
     - ``cascode01_tt`` to ``cascode01_ff_hot_1v89_0v85``
   * - 0.5, 0.5
     - 10
     - 11
     - 1
     - 2, 6
     - 53
     - 0.235
     - 3.86
     - 145
     - 233
     - 0.59
     - no
     - ``cascode02_tt`` to ``cascode02_ff_hot_1v89_0v85``
   * - 0.5, 0.5
     - 21
     - 21
     - 2
     - 2, 6
     - 64
     - 0.235
     - 3.73
     - 134
     - 234
     - 0.76
     - no
     - ``cascode03_tt`` to ``cascode03_ff_hot_1v89_0v85``
   * - 0.6, 0.5
     - 21
     - 21
     - 1
     - 1, 3
     - 64
     - 0.231
     - 2.95
     - 132
     - 217
     - 1.10
     - yes
     - ``cascode04_tt`` to ``cascode04_ff_hot_1v89_0v85``
   * - 0.6, 0.5
     - 42
     - 43
     - 2
     - 1, 3
     - 64
     - 0.231
     - 3.01
     - 121
     - 217
     - 1.11
     - no
     - ``cascode05_tt`` to ``cascode05_ff_hot_1v89_0v85``
   * - 0.6, 0.5
     - 10
     - 11
     - 1
     - 2, 6
     - 43
     - 0.235
     - 3.20
     - 144
     - 232
     - 0.21
     - no
     - ``cascode06_tt`` to ``cascode06_ff_hot_1v89_0v85``
   * - 0.6, 0.5
     - 21
     - 21
     - 2
     - 2, 6
     - 64
     - 0.235
     - 3.07
     - 132
     - 233
     - 0.35
     - no
     - ``cascode07_tt`` to ``cascode07_ff_hot_1v89_0v85``
   * - 0.75, 0.5
     - 21
     - 21
     - 1
     - 1, 3
     - 62
     - 0.231
     - 2.28
     - 129
     - 217
     - 0.74
     - yes
     - ``cascode08_tt`` to ``cascode08_ff_hot_1v89_0v85``
   * - 0.75, 0.5
     - 42
     - 43
     - 2
     - 1, 3
     - 64
     - 0.231
     - 2.31
     - 118
     - 217
     - 0.71
     - no
     - ``cascode09_tt`` to ``cascode09_ff_hot_1v89_0v85``
   * - 0.75, 0.5
     - 10
     - 11
     - 1
     - 2, 6
     - 30
     - 0.235
     - 2.76
     - 143
     - 232
     - 0.28
     - no
     - ``cascode10_tt`` to ``cascode10_ff_hot_1v89_0v85``
   * - 0.75, 0.5
     - 21
     - 21
     - 2
     - 2, 6
     - 57
     - 0.235
     - 2.37
     - 130
     - 233
     - 0.14
     - no
     - ``cascode11_tt`` to ``cascode11_ff_hot_1v89_0v85``

The kept option has 21 fingers of l = 0.75 um on M6 and 21 of l = 0.5 um on M8, replicas of 1 finger, and taps of 1 and 3 fingers of M7 and M5, with a drift of 0.74 uA.

Gain trim
~~~~~~~~~

With equal areas the gain at tt is 0.8904 and the output current with no input 0.57 uA (run ``equal_tt``). The output finger widths of M6 and M8 are swept apart by 1 % steps at tt, and the two targets, a gain of 1.00 and no output current, are solved from the slopes, 3 times from each result in turn. The best of the grid points around the last solution gives a gain of 1.0003 and 0.007 uA (run ``trimmed05_tt``), with output fingers of 6.335 um on M6 and 5.28 um on M8.

The cascodes' loss of gain makes the outputs wider than the inputs, and wider output fingers load G5 and G7. Each ratio is therefore turned into a count of input fingers at the unit width. Counts of 50 to 61 for M5 and 18 to 20 for M7 are run at tt (runs ``count00_tt`` to ``count35_tt``), and the pair nearest a gain of 1 and no output current is kept, 57 of M5 against 64 of M6 and 19 of M7 against 21 of M8, with the taps scaled to keep their share of the input current (taps of 1 and 3 fingers of M7 and M5), and the same trim is run again on the output widths. With the counts the gain at tt is 0.9860 and the output current -0.52 uA before the trim (run ``count_equal_tt``), and 0.9998 and -0.014 uA after it (run ``count_trimmed04_tt``).

Results
-------

On the sized core with its switch and header, one run a case. The cases after the corners are at 1.71 V, the first of them with 0.9 V on ``vcm`` and the next 5 with 0.95 V, and the last 3 at 1.89 V with 0.85 V.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Gain
     - Core Ri (Ohm)
     - Whole Ri (Ohm)
     - Bandwidth (MHz)
     - Output current (uA)
     - Output conductance (uS)
     - Supply (uA)
   * - tt
     - ``final_tt``
     - 0.9998
     - 581
     - 630
     - 141
     - -0.01
     - 1.99
     - 206
   * - ss_cold
     - ``final_ss_cold``
     - 1.0126
     - 548
     - 600
     - 153
     - 0.32
     - 2.54
     - 178
   * - ff_hot
     - ``final_ff_hot``
     - 0.9628
     - 604
     - 652
     - 129
     - -0.38
     - 2.51
     - 229
   * - ss_cold_1v71
     - ``final_ss_cold_1v71``
     - 1.0107
     - 597
     - 708
     - 138
     - 0.46
     - 4.03
     - 162
   * - tt_1v71_0v95
     - ``final_tt_1v71_0v95``
     - 0.9984
     - 616
     - 736
     - 132
     - 0.16
     - 2.56
     - 190
   * - ss_cold_1v71_0v95
     - ``final_ss_cold_1v71_0v95``
     - 1.0082
     - 657
     - 860
     - 125
     - 0.62
     - 5.40
     - 148
   * - ff_hot_1v71_0v95
     - ``final_ff_hot_1v71_0v95``
     - 0.9601
     - 620
     - 712
     - 126
     - -0.14
     - 2.86
     - 220
   * - ss_hot_1v71_0v95
     - ``final_ss_hot_1v71_0v95``
     - 0.9997
     - 693
     - 839
     - 117
     - -0.06
     - 2.30
     - 187
   * - ff_cold_1v71_0v95
     - ``final_ff_cold_1v71_0v95``
     - 0.9991
     - 531
     - 632
     - 154
     - 0.33
     - 2.92
     - 188
   * - tt_1v89_0v85
     - ``final_tt_1v89_0v85``
     - 1.0003
     - 579
     - 610
     - 142
     - -0.10
     - 1.77
     - 209
   * - ss_cold_1v89_0v85
     - ``final_ss_cold_1v89_0v85``
     - 1.0136
     - 542
     - 569
     - 154
     - 0.18
     - 1.79
     - 182
   * - ff_hot_1v89_0v85
     - ``final_ff_hot_1v89_0v85``
     - 0.9646
     - 604
     - 637
     - 129
     - -0.57
     - 2.33
     - 231

The core's input resistance must stay within the target plus 10 %, 660 Ohm, and the gain within 0.9 to 1.1 at the three corners. The supply counts the ``vdd`` and ``vcm`` currents, and with them the taps that bias the cascodes. The output conductance is the change of the current into ``out`` for a 0.1 V step of RL's return about ``vcm``, with RL taken out. Of the corners and the crossings of the output current rows, the output current is largest at ss_cold_1v71_0v95, 0.62 uA, against the aim of 1 uA.

The cascode gates and the tap currents at each case:

.. list-table::
   :header-rows: 1

   * - Case
     - H minus pcascode (V)
     - ncascode (V)
     - MT7 (uA)
     - MT5 (uA)
   * - tt
     - 1.095
     - 1.150
     - 4.15
     - 4.63
   * - ss_cold
     - 1.512
     - 1.260
     - 3.09
     - 3.09
   * - ff_hot
     - 0.721
     - 1.057
     - 5.00
     - 6.24
   * - ss_cold_1v71
     - 1.497
     - 1.247
     - 2.69
     - 2.59
   * - tt_1v71_0v95
     - 1.079
     - 1.137
     - 3.72
     - 4.03
   * - ss_cold_1v71_0v95
     - 1.481
     - 1.237
     - 2.39
     - 2.32
   * - ff_hot_1v71_0v95
     - 0.712
     - 1.049
     - 4.72
     - 5.74
   * - ss_hot_1v71_0v95
     - 1.048
     - 1.118
     - 3.64
     - 3.97
   * - ff_cold_1v71_0v95
     - 1.146
     - 1.172
     - 3.63
     - 3.82
   * - tt_1v89_0v85
     - 1.097
     - 1.153
     - 4.26
     - 4.93
   * - ss_cold_1v89_0v85
     - 1.514
     - 1.264
     - 3.21
     - 3.35
   * - ff_hot_1v89_0v85
     - 0.723
     - 1.061
     - 5.09
     - 6.55

At 1.71 V with 0.95 V on ``vcm`` the upper bias branch holds VSD9 and VGS2 in 0.76 V. The least VDS minus VDSAT at those cases is -47 mV, of M9 at ss_hot_1v71_0v95, so M9 leaves saturation there. These cases are crossings, and the 50 mV margin is held at the three corners alone.

Ai Ro/Ri at tt is 19 with Ro = 1/(gds6 + gds8) = 11.2 kOhm, against eq. (6), 4.4/((lambda6 + lambda8) Veff), of 26, with lambda6 = 0.817 /V and lambda8 = 0.219 /V from gds/ID and a mean Veff of M1 and M3 of 0.162 V (run ``final_tt``).

Monte Carlo after the trim, 40 samples at tt: output current mean -0.00 uA, sigma 1.64 uA, so mean plus or minus 3 sigma reaches 4.92 uA against the 5 uA of the offset row (runs ``offset_final_tt_seed01 to offset_final_tt_seed40``).

VDS minus VDSAT
~~~~~~~~~~~~~~~

Every device that should saturate, in mV, at each corner. The input switch, the header and the power-down and start-up devices are switches and are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - M1
     - 284
     - 112
     - 438
   * - M2
     - 531
     - 610
     - 462
   * - M3
     - 198
     - 194
     - 195
   * - M4
     - 390
     - 629
     - 172
   * - M5
     - 346
     - 581
     - 133
   * - M6
     - 342
     - 560
     - 144
   * - M7
     - 449
     - 525
     - 385
   * - M8
     - 451
     - 517
     - 397
   * - M10
     - 963
     - 1098
     - 846
   * - M9
     - 93
     - 64
     - 121
   * - M12
     - 549
     - 627
     - 484
   * - M11
     - 268
     - 93
     - 428
   * - M13
     - 647
     - 545
     - 738
   * - M6C
     - 313
     - 165
     - 441
   * - M6R
     - 528
     - 788
     - 287
   * - M8C
     - 293
     - 266
     - 314
   * - M8R
     - 544
     - 622
     - 476
   * - MT5
     - 549
     - 470
     - 611
   * - MT7
     - 601
     - 210
     - 954

The least margin is 64 mV, against 50 mV.

The devices of the output branch at the crossings, in mV:

.. list-table::
   :header-rows: 1

   * - Device
     - tt_1v71_0v95
     - ss_cold_1v71_0v95
     - ff_hot_1v71_0v95
     - ss_hot_1v71_0v95
     - ff_cold_1v71_0v95
     - tt_1v89_0v85
     - ss_cold_1v89_0v85
     - ff_hot_1v89_0v85
   * - M5
     - 342
     - 572
     - 132
     - 314
     - 396
     - 346
     - 581
     - 133
   * - M6
     - 334
     - 544
     - 139
     - 307
     - 385
     - 347
     - 566
     - 148
   * - M7
     - 447
     - 519
     - 383
     - 422
     - 483
     - 449
     - 525
     - 385
   * - M8
     - 448
     - 510
     - 395
     - 425
     - 481
     - 453
     - 519
     - 399
   * - M6C
     - 186
     - 52
     - 308
     - 188
     - 173
     - 452
     - 303
     - 581
   * - M8C
     - 351
     - 331
     - 369
     - 348
     - 351
     - 240
     - 214
     - 262
   * - M6R
     - 524
     - 779
     - 285
     - 496
     - 575
     - 528
     - 789
     - 287
   * - M8R
     - 539
     - 612
     - 474
     - 517
     - 573
     - 546
     - 624
     - 478
   * - MT5
     - 474
     - 409
     - 529
     - 482
     - 457
     - 637
     - 557
     - 699
   * - MT7
     - 530
     - 157
     - 874
     - 546
     - 483
     - 691
     - 299
     - 1044

The least is 52 mV. The least drain voltage of M5 to M8 is 0.239 V, at ff_hot_1v71_0v95, against 0.2 V.

gm/ID of the output devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``startup`` bench takes the largest of these for its 2 % band.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - M6
     - 14.90
     - 17.79
     - 13.01
   * - M8
     - 17.85
     - 21.24
     - 15.70

A cascode gate that strays moves the drain of its mirror device about as far, so the bench holds both cascode gates within 2 % of the output current over the drain conductance of M6 or M8, the conductance of the output without its cascodes. The least over the corners is 17.7 mV:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - M6
     - 24.5
     - 24.4
     - 17.7
   * - M8
     - 91.3
     - 74.8
     - 102.8

Input range
~~~~~~~~~~~

A DC sweep of the input current from -400 to 400 uA in 1 uA steps at each corner finds the largest current of each sign for which every device that should saturate does and no terminal pair of any device exceeds 1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Positive (uA)
     - Negative (uA)
     - Run
   * - tt
     - 273
     - -272
     - ``range_tt``
   * - ss_cold
     - 242
     - -156
     - ``range_ss_cold``
   * - ff_hot
     - 291
     - -251
     - ``range_ff_hot``

The largest input current of either sign is 156 uA.

Runs
----

``make sizing`` made 777 ngspice runs, each with one thread in a folder of its own.
