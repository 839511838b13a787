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
     - 81.4
   * - M2
     - ``nfet_01v8_lvt``
     - 2.095
     - 1
     - 0.5
     - 21.7
   * - M3
     - ``pfet_01v8_lvt``
     - 4.425
     - 12
     - 0.5
     - 81.4
   * - M4
     - ``pfet_01v8_lvt``
     - 4.425
     - 3
     - 0.5
     - 21.5
   * - M5
     - ``pfet_01v8_lvt``
     - 4.98
     - 96
     - 0.75
     - 81.4
   * - M6
     - ``pfet_01v8_lvt``
     - 4.52
     - 96
     - 0.75
     - 91.4
   * - M7
     - ``nfet_01v8_lvt``
     - 4.905
     - 41
     - 1
     - 81.4
   * - M8
     - ``nfet_01v8_lvt``
     - 4.97
     - 41
     - 1
     - 91.4
   * - M9
     - ``pfet_01v8``
     - 5
     - 16
     - 1
     - 21.7
   * - M10
     - ``pfet_01v8``
     - 5
     - 16
     - 1
     - 22.8
   * - M11
     - ``nfet_01v8``
     - 2
     - 18
     - 1
     - 21.5
   * - M12
     - ``nfet_01v8``
     - 2
     - 8
     - 1
     - 10.0
   * - M13
     - ``nfet_01v8``
     - 2
     - 18
     - 1
     - 22.8
   * - MS
     - ``nfet_01v8_lvt``
     - 5
     - 12
     - 0.5
     - 0.0
   * - MH
     - ``pfet_01v8``
     - 5
     - 8
     - 0.15
     - 172.8

M1 is four units of M2 and M3 four units of M4 in one array each, so the bias branch carries a quarter of the input branch. M5 to M8 are drawn as two mirrors, M10 and M9 as a third, and M12, M11 and M13 as one array of 2.5 uA units. The input switch (MS) is the one ``nfet_01v8_lvt`` pass device of the architecture, its gate on ``vdd`` until the power-down devices exist. The header (MH) is the ``pfet_01v8`` that feeds H, sized for headroom only.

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

The core's target input resistance is 550 Ohm, a little over half of the 1 kOhm row, so that the input switch, the rise of the core at the low supply and with ``vcm`` at 0.95 V (802 against 556 Ohm on the unsized schematic, the architecture, Power-down and start-up) and up to 10 % from extraction fit within the row. gm = 1/(F Ri) = 0.826 mS gives W1 = 8.82 um and ID = 84.3 uA. The bias array takes whole 2.5 uA units, and M1 carries less than four times M2 because its VDS is lower (3.77 times in run ``current_tt``), so the units of M11 and M13 are set for that ratio. The input branch then carries 81.4 uA.

gm1 and gm3 are equalised by a sweep of W3 at tt, with M5 to M8 held at four times the width of M3 and M1 so that M3 saturates during the sweep:

.. list-table::
   :header-rows: 1

   * - W3 (um)
     - gm1 (mS)
     - gm3 (mS)
   * - 30.32
     - 0.7556
     - 0.5903
   * - 32.24
     - 0.7565
     - 0.6088
   * - 34.12
     - 0.7574
     - 0.6260
   * - 36.04
     - 0.7581
     - 0.6427
   * - 37.92
     - 0.7588
     - 0.6583
   * - 39.80
     - 0.7594
     - 0.6733
   * - 41.70
     - 0.7610
     - 0.6749
   * - 43.62
     - 0.7615
     - 0.6889
   * - 45.48
     - 0.7620
     - 0.7021
   * - 47.40
     - 0.7624
     - 0.7151
   * - 49.32
     - 0.7628
     - 0.7277
   * - 51.18
     - 0.7631
     - 0.7394
   * - 53.10
     - 0.7634
     - 0.7512

The kept width gives gm1 = 0.7634 mS and gm3 = 0.7512 mS (run ``equalise12_tt``).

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
     - 1
     - 38
     - ``bias00_tt`` to ``bias00_ff_hot``
   * - 2
     - 8
     - 35
     - 56
     - ``bias01_tt`` to ``bias01_ff_hot``
   * - 3
     - 12
     - 50
     - 64
     - ``bias02_tt`` to ``bias02_ff_hot``
   * - 4
     - 16
     - 59
     - 68
     - ``bias03_tt`` to ``bias03_ff_hot``
   * - 6
     - 24
     - 69
     - 74
     - ``bias04_tt`` to ``bias04_ff_hot``
   * - 8
     - 32
     - 76
     - 77
     - ``bias05_tt`` to ``bias05_ff_hot``
   * - 12
     - 48
     - 83
     - 80
     - ``bias06_tt`` to ``bias06_ff_hot``
   * - 16
     - 64
     - 87
     - 82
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
     - 50
     - ``mirrors_pmos00_tt to mirrors_pmos00_ff_hot``
   * - 3
     - 0.5
     - 73
     - ``mirrors_pmos01_tt to mirrors_pmos01_ff_hot``
   * - 4
     - 0.5
     - 89
     - ``mirrors_pmos02_tt to mirrors_pmos02_ff_hot``
   * - 6
     - 0.5
     - 110
     - ``mirrors_pmos03_tt to mirrors_pmos03_ff_hot``
   * - 8
     - 0.5
     - 125
     - ``mirrors_pmos04_tt to mirrors_pmos04_ff_hot``
   * - 2
     - 0.75
     - 17
     - ``mirrors_pmos05_tt to mirrors_pmos05_ff_hot``
   * - 3
     - 0.75
     - 40
     - ``mirrors_pmos06_tt to mirrors_pmos06_ff_hot``
   * - 4
     - 0.75
     - 56
     - ``mirrors_pmos07_tt to mirrors_pmos07_ff_hot``
   * - 6
     - 0.75
     - 78
     - ``mirrors_pmos08_tt to mirrors_pmos08_ff_hot``
   * - 8
     - 0.75
     - 92
     - ``mirrors_pmos09_tt to mirrors_pmos09_ff_hot``

.. list-table::
   :header-rows: 1

   * - M7, M8 W/L factor
     - l (um)
     - Least margin of M3 (mV)
     - Runs
   * - 2
     - 0.5
     - 91
     - ``mirrors_nmos00_tt to mirrors_nmos00_ff_hot``
   * - 4
     - 0.5
     - 143
     - ``mirrors_nmos01_tt to mirrors_nmos01_ff_hot``
   * - 6
     - 0.5
     - 163
     - ``mirrors_nmos02_tt to mirrors_nmos02_ff_hot``
   * - 8
     - 0.5
     - 176
     - ``mirrors_nmos03_tt to mirrors_nmos03_ff_hot``
   * - 12
     - 0.5
     - 193
     - ``mirrors_nmos04_tt to mirrors_nmos04_ff_hot``
   * - 16
     - 0.5
     - 205
     - ``mirrors_nmos05_tt to mirrors_nmos05_ff_hot``
   * - 2
     - 0.75
     - 112
     - ``mirrors_nmos06_tt to mirrors_nmos06_ff_hot``
   * - 4
     - 0.75
     - 165
     - ``mirrors_nmos07_tt to mirrors_nmos07_ff_hot``
   * - 6
     - 0.75
     - 186
     - ``mirrors_nmos08_tt to mirrors_nmos08_ff_hot``
   * - 8
     - 0.75
     - 199
     - ``mirrors_nmos09_tt to mirrors_nmos09_ff_hot``
   * - 12
     - 0.75
     - 216
     - ``mirrors_nmos10_tt to mirrors_nmos10_ff_hot``
   * - 16
     - 0.75
     - 227
     - ``mirrors_nmos11_tt to mirrors_nmos11_ff_hot``
   * - 2
     - 1
     - 125
     - ``mirrors_nmos12_tt to mirrors_nmos12_ff_hot``
   * - 4
     - 1
     - 176
     - ``mirrors_nmos13_tt to mirrors_nmos13_ff_hot``
   * - 6
     - 1
     - 198
     - ``mirrors_nmos14_tt to mirrors_nmos14_ff_hot``
   * - 8
     - 1
     - 211
     - ``mirrors_nmos15_tt to mirrors_nmos15_ff_hot``
   * - 12
     - 1
     - 228
     - ``mirrors_nmos16_tt to mirrors_nmos16_ff_hot``
   * - 16
     - 1
     - 239
     - ``mirrors_nmos17_tt to mirrors_nmos17_ff_hot``
   * - 2
     - 1.5
     - 135
     - ``mirrors_nmos18_tt to mirrors_nmos18_ff_hot``
   * - 4
     - 1.5
     - 187
     - ``mirrors_nmos19_tt to mirrors_nmos19_ff_hot``
   * - 6
     - 1.5
     - 212
     - ``mirrors_nmos20_tt to mirrors_nmos20_ff_hot``
   * - 8
     - 1.5
     - 224
     - ``mirrors_nmos21_tt to mirrors_nmos21_ff_hot``
   * - 12
     - 1.5
     - 241
     - ``mirrors_nmos22_tt to mirrors_nmos22_ff_hot``
   * - 16
     - 1.5
     - 252
     - ``mirrors_nmos23_tt to mirrors_nmos23_ff_hot``

Pairs that pass both are tried in order of gate area until every device keeps 50 mV at every corner, the bandwidth is at least 100 MHz at every corner and 40 fixed-seed Monte Carlo samples at tt (seeds 1 to 40) give 3 sigma of at most 4.5 uA, which leaves 0.5 uA of the 5 uA row to the trim. The mean is left to the trim.

.. list-table::
   :header-rows: 1

   * - M5, M6
     - M7, M8
     - Gate area (um2)
     - Least margin (mV)
     - Least bandwidth (MHz)
     - Offset mean / sigma (uA)
     - Runs
   * - 3 at 0.5
     - 12 at 0.5
     - 260
     - 59
     - 301
     - -12.99 / 2.65
     - ``pair00_tt to pair00_ff_hot``
   * - 4 at 0.5
     - 6 at 0.75
     - 326
     - 59
     - 265
     - -17.13 / 2.45
     - ``pair01_tt to pair01_ff_hot``
   * - 6 at 0.5
     - 6 at 1
     - 520
     - 59
     - 194
     - -20.81 / 1.67
     - ``pair02_tt to pair02_ff_hot``
   * - 8 at 0.5
     - 12 at 0.75
     - 651
     - 59
     - 168
     - -22.73 / 1.73
     - ``pair03_tt to pair03_ff_hot``
   * - 4 at 0.75
     - 8 at 1
     - 746
     - 57
     - 137
     - -5.44 / 1.70
     - ``pair04_tt to pair04_ff_hot``
   * - 6 at 0.75
     - 12 at 1
     - 1119
     - 59
     - 102
     - -6.76 / 1.32
     - ``pair05_tt to pair05_ff_hot``

Input switch
~~~~~~~~~~~~

The switch is the narrowest of the sweep that keeps the whole input at 900 Ohm or less at every corner and at ss, -40 C and 1.71 V, which leaves 10 % of the row to extraction. The core column is the impedance at X and the whole input that at ``in``, both at 1 MHz.

.. list-table::
   :header-rows: 1

   * - W (um)
     - tt (Ohm)
     - ss_cold (Ohm)
     - ff_hot (Ohm)
     - ss_cold, 1.71 V (Ohm)
     - Least bandwidth (MHz)
   * - 20
     - 536 / 922
     - 507 / 896
     - 559 / 947
     - 569 / 1303
     - 102
   * - 40
     - 536 / 729
     - 507 / 702
     - 559 / 753
     - 569 / 936
     - 102
   * - 60
     - 536 / 665
     - 507 / 637
     - 559 / 689
     - 569 / 814
     - 102
   * - 80
     - 536 / 633
     - 507 / 605
     - 559 / 656
     - 569 / 752
     - 101
   * - 100
     - 536 / 614
     - 507 / 585
     - 559 / 637
     - 569 / 716
     - 100
   * - 120
     - 536 / 601
     - 507 / 572
     - 559 / 624
     - 569 / 691
     - 99
   * - 160
     - 536 / 585
     - 507 / 556
     - 559 / 608
     - 569 / 661
     - 96

Gain trim
~~~~~~~~~

With equal areas the gain at tt is 1.0231 and the output current with no input -7.04 uA (run ``equal_tt``). The output finger widths of M6 and M8 are swept apart by 1 % steps at tt, and the two targets, a gain of 1.00 and no output current, are solved from the slopes, 3 times from each result in turn. The best of the grid points around the last solution gives a gain of 0.9997 and 0.008 uA (run ``trimmed07_tt``).

Results
-------

On the sized core with its switch and header, one run a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Gain
     - Core Ri (Ohm)
     - Whole Ri (Ohm)
     - Bandwidth (MHz)
     - Output current (uA)
     - Supply (uA)
   * - tt
     - ``final_tt``
     - 0.9997
     - 536
     - 665
     - 111
     - 0.01
     - 218
   * - ss_cold
     - ``final_ss_cold``
     - 0.9811
     - 507
     - 637
     - 115
     - 5.14
     - 186
   * - ff_hot
     - ``final_ff_hot``
     - 1.0161
     - 559
     - 689
     - 106
     - -6.06
     - 243
   * - ss_cold_1v71
     - ``final_ss_cold_1v71``
     - 0.9793
     - 568
     - 813
     - 104
     - 6.89
     - 165

The core's input resistance must stay within the target plus 10 %, 605 Ohm, and the gain within 0.9 to 1.1 at the three corners. The supply counts the ``vdd`` and ``vcm`` currents.

Ai Ro/Ri at tt is 34 with Ro = 1/(gds6 + gds8) = 18.2 kOhm, against eq. (6), 4.4/((lambda6 + lambda8) Veff), of 42, with lambda6 = 0.369 /V and lambda8 = 0.232 /V from gds/ID and a mean Veff of M1 and M3 of 0.173 V (run ``final_tt``).

Monte Carlo after the trim, 40 samples at tt: output current mean 0.25 uA, sigma 1.35 uA, so mean plus or minus 3 sigma reaches 4.30 uA (runs ``offset_final_tt_seed01 to offset_final_tt_seed40``).

VDS minus VDSAT
~~~~~~~~~~~~~~~

Every device that should saturate, in mV, at each corner. The switch and the header run in triode by design.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - M1
     - 246
     - 78
     - 399
   * - M2
     - 534
     - 614
     - 466
   * - M3
     - 238
     - 228
     - 242
   * - M4
     - 393
     - 632
     - 175
   * - M5
     - 382
     - 610
     - 176
   * - M6
     - 804
     - 836
     - 773
   * - M7
     - 429
     - 506
     - 363
   * - M8
     - 834
     - 846
     - 826
   * - M10
     - 958
     - 1094
     - 840
   * - M9
     - 87
     - 59
     - 115
   * - M12
     - 549
     - 627
     - 484
   * - M11
     - 257
     - 84
     - 414
   * - M13
     - 658
     - 555
     - 751

The least margin is 59 mV, against 50 mV.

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
     - 14.43
     - 17.51
     - 12.60
   * - M8
     - 20.04
     - 23.40
     - 17.70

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
     - 262
     - -400 (end of sweep)
     - ``range_tt``
   * - ss_cold
     - 205
     - -286
     - ``range_ss_cold``
   * - ff_hot
     - 306
     - -400 (end of sweep)
     - ``range_ff_hot``

The largest input current of either sign is 205 uA.

Runs
----

``make sizing`` made 514 ngspice runs, each with one thread in a folder of its own.
