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
     - 72.0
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
     - 72.0
   * - M4
     - ``pfet_01v8_lvt``
     - 4.425
     - 3
     - 0.5
     - 19.1
   * - M5
     - ``pfet_01v8_lvt``
     - 4.98
     - 64
     - 0.5
     - 72.0
   * - M6
     - ``pfet_01v8_lvt``
     - 3.725
     - 64
     - 0.5
     - 84.1
   * - M7
     - ``nfet_01v8_lvt``
     - 4.79
     - 21
     - 1
     - 72.0
   * - M8
     - ``nfet_01v8_lvt``
     - 5.14
     - 21
     - 1
     - 84.2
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
     - 156.2
   * - MF
     - ``nfet_01v8_lvt``
     - 5
     - 4
     - 0.5
     - 72.0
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

M1 is four units of M2 and M3 four units of M4 in one array each, so the bias branch carries a quarter of the input branch. M5 to M8 are drawn as two mirrors, M10 and M9 as a third, and M12, M11 and M13 as one array of 2.5 uA units. The input switch (MS) is the one ``nfet_01v8_lvt`` pass device of the architecture. The header (MH) is the ``pfet_01v8`` that feeds H, sized for headroom and, at l = 0.5 um, for its leakage in power-down. The power-down and start-up devices that follow are not sized by the method; their sizes are fixed in the description.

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

The core's target input resistance is 600 Ohm, a little over half of the 1 kOhm row, so that the input switch, the rise of the core at the low supply and with ``vcm`` at 0.95 V (802 against 556 Ohm on the unsized schematic, the architecture, Power-down and start-up) and up to 10 % from extraction fit within the row. gm = 1/(F Ri) = 0.758 mS gives W1 = 8.08 um and ID = 77.3 uA. The bias array takes whole 2.5 uA units, and M1 carries less than four times M2 because its VDS is lower (3.75 times in run ``current_tt``), so the units of M11 and M13 are set for that ratio. The input branch then carries 72.0 uA.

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

Gain trim
~~~~~~~~~

With equal areas the gain at tt is 1.0441 and the output current with no input -19.46 uA (run ``equal_tt``). The output finger widths of M6 and M8 are swept apart by 1 % steps at tt, and the two targets, a gain of 1.00 and no output current, are solved from the slopes, 3 times from each result in turn. The best of the grid points around the last solution gives a gain of 1.0001 and 0.032 uA (run ``trimmed07_tt``).

Results
-------

On the sized core with its switch and header, one run a case. The last 6 cases are at 1.71 V, the first of them with 0.9 V on ``vcm`` and the others with 0.95 V.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Gain
     - Core Ri (Ohm)
     - Whole Ri (Ohm)
     - Bandwidth (MHz)
     - Output current (uA)
     - Supply (uA)
   * - tt
     - ``final_tt``
     - 1.0001
     - 580
     - 629
     - 150
     - 0.03
     - 196
   * - ss_cold
     - ``final_ss_cold``
     - 0.9864
     - 546
     - 598
     - 157
     - 6.17
     - 167
   * - ff_hot
     - ``final_ff_hot``
     - 1.0108
     - 603
     - 651
     - 143
     - -9.45
     - 223
   * - ss_cold_1v71
     - ``final_ss_cold_1v71``
     - 0.9781
     - 593
     - 704
     - 144
     - 8.45
     - 150
   * - tt_1v71_0v95
     - ``final_tt_1v71_0v95``
     - 0.9868
     - 615
     - 735
     - 140
     - 5.62
     - 177
   * - ss_cold_1v71_0v95
     - ``final_ss_cold_1v71_0v95``
     - 0.9865
     - 649
     - 853
     - 130
     - 9.46
     - 137
   * - ff_hot_1v71_0v95
     - ``final_ff_hot_1v71_0v95``
     - 0.9940
     - 619
     - 712
     - 139
     - -2.78
     - 210
   * - ss_hot_1v71_0v95
     - ``final_ss_hot_1v71_0v95``
     - 0.9764
     - 691
     - 837
     - 124
     - 8.53
     - 170
   * - ff_cold_1v71_0v95
     - ``final_ff_cold_1v71_0v95``
     - 0.9932
     - 530
     - 631
     - 160
     - 3.56
     - 179

The core's input resistance must stay within the target plus 10 %, 660 Ohm, and the gain within 0.9 to 1.1 at the three corners. The supply counts the ``vdd`` and ``vcm`` currents.

At 1.71 V with 0.95 V on ``vcm`` the upper bias branch holds VSD9 and VGS2 in 0.76 V. The least VDS minus VDSAT at those cases is -47 mV, of M9 at ss_hot_1v71_0v95, so M9 leaves saturation there. These cases are crossings, and the 50 mV margin is held at the three corners alone.

Ai Ro/Ri at tt is 28 with Ro = 1/(gds6 + gds8) = 16.2 kOhm, against eq. (6), 4.4/((lambda6 + lambda8) Veff), of 37, with lambda6 = 0.535 /V and lambda8 = 0.198 /V from gds/ID and a mean Veff of M1 and M3 of 0.162 V (run ``final_tt``).

Monte Carlo after the trim, 40 samples at tt: output current mean 0.17 uA, sigma 1.50 uA, so mean plus or minus 3 sigma reaches 4.66 uA against the 5 uA of the offset row (runs ``offset_final_tt_seed01 to offset_final_tt_seed40``).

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
     - 296
     - 122
     - 451
   * - M2
     - 531
     - 610
     - 462
   * - M3
     - 206
     - 201
     - 206
   * - M4
     - 390
     - 629
     - 172
   * - M5
     - 339
     - 575
     - 127
   * - M6
     - 798
     - 834
     - 757
   * - M7
     - 445
     - 521
     - 380
   * - M8
     - 821
     - 835
     - 814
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

The least margin is 64 mV, against 50 mV.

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
     - 13.82
     - 16.61
     - 11.98
   * - M8
     - 18.10
     - 21.34
     - 16.00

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
     - 309
     - -400 (end of sweep)
     - ``range_tt``
   * - ss_cold
     - 243
     - -398
     - ``range_ss_cold``
   * - ff_hot
     - 338
     - -400 (end of sweep)
     - ``range_ff_hot``

The largest input current of either sign is 243 uA.

Runs
----

``make sizing`` made 546 ngspice runs, each with one thread in a folder of its own.
