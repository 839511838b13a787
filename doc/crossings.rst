.. the prose is written by hand; the lines between each pair of "generated" comments are written by
   make crossings BLOCK=... (python -m truma.crossings) from doc/crossings/BLOCK.csv and the block's limits

Blocks at their crossings
=========================

The sign-off judges each block at its three locked corners. This study runs a block's benches with ``signoff sim`` at the crossings that the specification allows (*TRUMA architecture*, sections *Verification* and *Margins at the crossings*): every corner at every combination of the swept supply and ``vcm_level``, with no mismatch samples, and for a block whose table asks for it, one figure over mismatch samples at one corner. Each block's cases come from the table ``designs/BLOCK/crossings.toml``: its configuration, cells, benches, sweep and corners. ``make crossings BLOCK=NAME`` runs them on a committed tree and refuses a tree with uncommitted paths.

Judging
-------

Every row of the block's locked specification whose bench is run and that needs no mismatch samples is judged at every case within its own conditions. The worst value is the one nearest to violating the row or most past it: the largest for a row with a maximum, the least for a row with a minimum, and the one with the least margin to either bound for a row with both; a tie goes to the earlier case. A row with conditions of its own (a supply or a ``vcm_level``) is judged only at the cases that meet them, at each corner; its figure at the other cases is judged by the row on the same figure without conditions. A bench that prints a figure several times, as ``startup`` prints ``t_settle``, gives its worst. A stretch row gates nothing.

Scaled wiring
-------------

The ``res`` and ``cap`` of a ``signoff sim`` corner select the kit's resistor and capacitor models, which the blocks do not contain. The wire resistance and capacitance that Magic extracts do not depend on the corner, so the wiring stays at its nominal values at every corner of the sign-off, whatever its ``res`` and ``cap``. A crossing with ``wiring = "scaled"`` in the block's table therefore runs on scaled copies of the extraction. ``signoff extract`` writes each cell's netlist with ``parasitics = "rc"``, and it must hold the same devices and wire values as the netlist that ``signoff sim`` ran at the other corners. Every wire resistor is multiplied by the resistance factor and every wire capacitor by the capacitance factor, while the devices and their diffusion areas are kept. Each copy is given to ``signoff sim`` as the cell's ``extracted`` netlist. Because the network is linear, scaling every resistor of Magic's reduced network by one factor is the same as scaling every wire before the reduction. A scaled case whose figures equal those of the corner of its process and temperature at every setting fails the study, since its wiring then reached no simulation.

The factors come from the kit's OpenRCX rules, ``$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.spef_extractor``. These files give one sheet resistance (the ``RESOVER`` tables) and one capacitance per layer, whatever the spacing, while the ``calibre`` and ``magic`` rule sets beside them tabulate coupling against spacing, with min and max on both sides of nom. The rules count their metals from li1 up. The low factor is the least min-over-nom ratio over the layers that the block routes on, and the high factor the greatest max-over-nom ratio. The rules hold no contact or via; Magic lumps their resistance into the wire resistors, so it takes the same factor.

Amplifier
=========

The ``ac``, ``supply``, ``offset`` and ``startup`` benches of ``truma_amplifier`` on the netlist that Magic extracts with wire resistance and capacitance. ``vcm_level`` drives both ``vcm`` and the rail of RL.

Run
---

.. generated amplifier run begin

- Commit ``70317fa``, run on a clean working tree.
- Date: 2026-12-27 02:42 UTC.
- Time: 66.5 min for every run of ``signoff sim`` and ``signoff extract``.
- Commands, in the order run, with the scaled netlists written after the extraction:

  - ``signoff sim build/crossings/amplifier/crossings.toml ac supply offset startup -j 5 --samples 0 --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/corners``
  - ``signoff extract signoff/amplifier.toml truma_amplifier -j 5 --to build/crossings/amplifier/wiring --out build/crossings/amplifier/wiring/extract_truma_amplifier``
  - ``signoff sim build/crossings/amplifier/scaled_ss_cold_high_rc.toml ac supply offset startup -j 5 --samples 0 --corner ss_cold_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ss_cold_high_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ff_hot_low_rc.toml ac supply offset startup -j 5 --samples 0 --corner ff_hot_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ff_hot_low_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ss_cold_low_rc.toml ac supply offset startup -j 5 --samples 0 --corner ss_cold_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ss_cold_low_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ff_hot_high_rc.toml ac supply offset startup -j 5 --samples 0 --corner ff_hot_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ff_hot_high_rc``

.. generated amplifier run end

Cases
-----

.. generated amplifier cases begin

9 process, temperature and RC corners, each at every combination of 1.71, 1.8, 1.89 on ``vdd`` and 0.85, 0.9, 0.95 on ``vcm_level``: 81 cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Resistor and capacitor models
     - Wiring
     - Kind
   * - ``tt``
     - tt
     - 27
     - nominal
     - as extracted
     - locked corner
   * - ``ss_cold``
     - ss
     - -40
     - high
     - as extracted
     - locked corner
   * - ``ff_hot``
     - ff
     - 85
     - low
     - as extracted
     - locked corner
   * - ``ss_hot``
     - ss
     - 85
     - high
     - as extracted
     - crossing
   * - ``ff_cold``
     - ff
     - -40
     - low
     - as extracted
     - crossing
   * - ``ss_cold_high_rc``
     - ss
     - -40
     - high
     - R times 1.328, C times 1
     - ``ss_cold`` with its own R and C
   * - ``ff_hot_low_rc``
     - ff
     - 85
     - low
     - R times 0.7188, C times 1
     - ``ff_hot`` with its own R and C
   * - ``ss_cold_low_rc``
     - ss
     - -40
     - low
     - R times 0.7188, C times 1
     - crossing
   * - ``ff_hot_high_rc``
     - ff
     - 85
     - high
     - R times 1.328, C times 1
     - crossing

.. generated amplifier cases end

Wiring factors
--------------

.. generated amplifier wiring begin

.. list-table::
   :header-rows: 1

   * - Layer
     - R min/nom
     - R max/nom
     - C min/nom
     - C max/nom
   * - li1
     - 0.7188
     - 1.328
     - 1
     - 1
   * - met1
     - 0.84
     - 1.16
     - 1
     - 1
   * - met2
     - 0.84
     - 1.16
     - 1
     - 1
   * - met3
     - 0.8085
     - 1.191
     - 1
     - 1

Every value of one layer gives the same ratio to nom, to within 0.01 %.

The low wiring is R times 0.7188, set by li1, and C times 1, set by every layer.

The high wiring is R times 1.328, set by li1, and C times 1, set by every layer.

The rules give the same capacitance at min, nom and max, so both copies keep the wire capacitance that Magic extracts.

.. generated amplifier wiring end

Worst case of every row
-----------------------

.. generated amplifier worst begin

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Judged at
     - Limit
     - Worst
     - Worst case
     - At every crossing
   * - ``gain``
     - ``ac.gain_100k``
     - every crossing
     - at least 0.9, at most 1.1 A/A
     - 0.95337 A/A
     - ff_hot_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``input_resistance``
     - ``ac.rin_1meg``
     - every crossing
     - at most 1000 Ohm
     - 992.35 Ohm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``bandwidth``
     - ``ac.f3db``
     - every crossing
     - at least 100 MHz
     - 102.17 MHz
     - ff_hot_high_rc vdd=1.71 vcm_level=0.85
     - met
   * - ``supply_on``
     - ``supply.idd_on``
     - every crossing
     - at most 250 uA
     - 231.24 uA
     - ff_hot_low_rc vdd=1.89 vcm_level=0.95
     - met
   * - ``supply_pd``
     - ``supply.idd_pd``
     - every crossing
     - at most 100 nA
     - 53.046 nA
     - ff_hot_low_rc vdd=1.89 vcm_level=0.95
     - met
   * - ``startup``
     - ``startup.t_settle``
     - every crossing
     - at most 500 ns
     - 345.41 ns
     - ss_cold_low_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``output_resistance``
     - ``ac.rout``
     - every crossing
     - at least 50 kOhm
     - 185.2 kOhm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met (stretch)
   * - ``input_resistance_low_supply``
     - ``ac.rin_1meg``
     - vdd 1.71, vcm_level 0.95
     - at most 1000 Ohm
     - 992.35 Ohm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``offset_corners``
     - ``offset.iout``
     - every crossing
     - at least -2.5, at most 2.5 uA
     - -1.5277 uA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - met
   * - ``offset_low_supply``
     - ``offset.iout``
     - vdd 1.71, vcm_level 0.95
     - at least -2.5, at most 2.5 uA
     - 1.0215 uA
     - ss_cold_low_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``offset_high_supply``
     - ``offset.iout``
     - vdd 1.89, vcm_level 0.85
     - at least -2.5, at most 2.5 uA
     - -1.5277 uA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - met
   * - ``bandwidth_low_supply``
     - ``ac.f3db``
     - vdd 1.71, vcm_level 0.85 or 0.95
     - at least 100 MHz
     - 102.17 MHz
     - ff_hot_high_rc vdd=1.71 vcm_level=0.85
     - met
   * - ``startup_low_supply``
     - ``startup.t_settle``
     - vdd 1.71, vcm_level 0.85 or 0.95
     - at most 500 ns
     - 345.41 ns
     - ss_cold_low_rc vdd=1.71 vcm_level=0.95
     - met

.. generated amplifier worst end

Scaled wiring against the corners
---------------------------------

Each value is the row's worst over the cases of one corner that lie within the row's conditions, for each corner of scaled wiring beside the locked corner of the same process and temperature.

.. generated amplifier scaled begin

.. list-table::
   :header-rows: 1

   * - Row
     - ``ss_cold``
     - ``ss_cold_high_rc``
     - ``ss_cold_low_rc``
     - ``ff_hot``
     - ``ff_hot_low_rc``
     - ``ff_hot_high_rc``
   * - ``gain``
     - 1.0023 A/A
     - 0.99582 A/A
     - 1.0049 A/A
     - 0.95644 A/A
     - 0.95906 A/A
     - 0.95337 A/A
   * - ``input_resistance``
     - 961.78 Ohm
     - 992.35 Ohm
     - 935.96 Ohm
     - 795.07 Ohm
     - 773.63 Ohm
     - 820.11 Ohm
   * - ``bandwidth``
     - 121.51 MHz
     - 119.3 MHz
     - 125.39 MHz
     - 104.75 MHz
     - 108.87 MHz
     - 102.17 MHz
   * - ``supply_on``
     - 180.97 uA
     - 180.28 uA
     - 181.57 uA
     - 230.65 uA
     - 231.24 uA
     - 229.98 uA
   * - ``supply_pd``
     - 0.16461 nA
     - 0.16439 nA
     - 0.16441 nA
     - 53.044 nA
     - 53.046 nA
     - 53.041 nA
   * - ``startup``
     - 341.32 ns
     - 342.12 ns
     - 345.41 ns
     - 117.98 ns
     - 119.08 ns
     - 114.88 ns
   * - ``output_resistance``
     - 189.05 kOhm
     - 185.2 kOhm
     - 192.43 kOhm
     - 236.18 kOhm
     - 235.28 kOhm
     - 237.13 kOhm
   * - ``input_resistance_low_supply``
     - 961.78 Ohm
     - 992.35 Ohm
     - 935.96 Ohm
     - 795.07 Ohm
     - 773.63 Ohm
     - 820.11 Ohm
   * - ``offset_corners``
     - 1.0184 uA
     - 1.0152 uA
     - 1.0215 uA
     - -1.5125 uA
     - -1.4988 uA
     - -1.5277 uA
   * - ``offset_low_supply``
     - 1.0184 uA
     - 1.0152 uA
     - 1.0215 uA
     - -0.79168 uA
     - -0.76599 uA
     - -0.82035 uA
   * - ``offset_high_supply``
     - 0.53035 uA
     - 0.52948 uA
     - 0.53147 uA
     - -1.5125 uA
     - -1.4988 uA
     - -1.5277 uA
   * - ``bandwidth_low_supply``
     - 121.51 MHz
     - 119.3 MHz
     - 125.39 MHz
     - 104.75 MHz
     - 108.87 MHz
     - 102.17 MHz
   * - ``startup_low_supply``
     - 341.32 ns
     - 342.12 ns
     - 345.41 ns
     - 117.98 ns
     - 119.08 ns
     - 114.88 ns

.. generated amplifier scaled end

Misses
------

.. generated amplifier misses begin

No case misses a row.

.. generated amplifier misses end

Output while it starts with 5 uA held on ``in``
-----------------------------------------------

The fourth run of the ``startup`` bench holds 5 uA into ``in`` from a PMOS mirror of the bench, which stops at ``vdd`` while the input switch is open in power-down, through the power-down and the release. ``peak_5u`` is the greatest current into ``out`` after the release (uA), and ``t_quiet`` the last time after the release at which that current exceeds 9 uA (ns, 0 when it never does). Neither is a row of the specification; the comparator's blanking is sized from them.

.. generated amplifier reported begin

The greatest: ``peak_5u`` 10.687 at ss_cold_high_rc vdd=1.89 vcm_level=0.95; ``t_quiet`` 100.33 at ss_cold_high_rc vdd=1.71 vcm_level=0.85.

.. list-table::
   :header-rows: 1

   * - Case
     - ``peak_5u``
     - ``t_quiet``
   * - tt vdd=1.71 vcm_level=0.85
     - 4.84
     - 0
   * - tt vdd=1.71 vcm_level=0.9
     - 4.9866
     - 0
   * - tt vdd=1.71 vcm_level=0.95
     - 5.1489
     - 0
   * - tt vdd=1.8 vcm_level=0.85
     - 4.7768
     - 0
   * - tt vdd=1.8 vcm_level=0.9
     - 4.9038
     - 0
   * - tt vdd=1.8 vcm_level=0.95
     - 5.0502
     - 0
   * - tt vdd=1.89 vcm_level=0.85
     - 4.7254
     - 0
   * - tt vdd=1.89 vcm_level=0.9
     - 4.8488
     - 0
   * - tt vdd=1.89 vcm_level=0.95
     - 4.981
     - 0
   * - ss_cold vdd=1.71 vcm_level=0.85
     - 8.9026
     - 0
   * - ss_cold vdd=1.71 vcm_level=0.9
     - 8.8929
     - 0
   * - ss_cold vdd=1.71 vcm_level=0.95
     - 8.2727
     - 0
   * - ss_cold vdd=1.8 vcm_level=0.85
     - 9.3667
     - 89.643
   * - ss_cold vdd=1.8 vcm_level=0.9
     - 9.7653
     - 91.491
   * - ss_cold vdd=1.8 vcm_level=0.95
     - 9.9103
     - 96.183
   * - ss_cold vdd=1.89 vcm_level=0.85
     - 9.4998
     - 78.205
   * - ss_cold vdd=1.89 vcm_level=0.9
     - 10.026
     - 82.646
   * - ss_cold vdd=1.89 vcm_level=0.95
     - 10.443
     - 82.004
   * - ff_hot vdd=1.71 vcm_level=0.85
     - 3.6222
     - 0
   * - ff_hot vdd=1.71 vcm_level=0.9
     - 3.8203
     - 0
   * - ff_hot vdd=1.71 vcm_level=0.95
     - 4.0274
     - 0
   * - ff_hot vdd=1.8 vcm_level=0.85
     - 3.4505
     - 0
   * - ff_hot vdd=1.8 vcm_level=0.9
     - 3.6225
     - 0
   * - ff_hot vdd=1.8 vcm_level=0.95
     - 3.8014
     - 0
   * - ff_hot vdd=1.89 vcm_level=0.85
     - 3.4988
     - 0
   * - ff_hot vdd=1.89 vcm_level=0.9
     - 3.5583
     - 0
   * - ff_hot vdd=1.89 vcm_level=0.95
     - 3.6362
     - 0
   * - ss_hot vdd=1.71 vcm_level=0.85
     - 4.6133
     - 0
   * - ss_hot vdd=1.71 vcm_level=0.9
     - 4.7532
     - 0
   * - ss_hot vdd=1.71 vcm_level=0.95
     - 4.9066
     - 0
   * - ss_hot vdd=1.8 vcm_level=0.85
     - 4.5582
     - 0
   * - ss_hot vdd=1.8 vcm_level=0.9
     - 4.6756
     - 0
   * - ss_hot vdd=1.8 vcm_level=0.95
     - 4.8041
     - 0
   * - ss_hot vdd=1.89 vcm_level=0.85
     - 4.5155
     - 0
   * - ss_hot vdd=1.89 vcm_level=0.9
     - 4.6203
     - 0
   * - ss_hot vdd=1.89 vcm_level=0.95
     - 4.7367
     - 0
   * - ff_cold vdd=1.71 vcm_level=0.85
     - 5.0763
     - 0
   * - ff_cold vdd=1.71 vcm_level=0.9
     - 5.2251
     - 0
   * - ff_cold vdd=1.71 vcm_level=0.95
     - 5.3928
     - 0
   * - ff_cold vdd=1.8 vcm_level=0.85
     - 5.0438
     - 0
   * - ff_cold vdd=1.8 vcm_level=0.9
     - 5.1821
     - 0
   * - ff_cold vdd=1.8 vcm_level=0.95
     - 5.3226
     - 0
   * - ff_cold vdd=1.89 vcm_level=0.85
     - 4.9459
     - 0
   * - ff_cold vdd=1.89 vcm_level=0.9
     - 5.1012
     - 0
   * - ff_cold vdd=1.89 vcm_level=0.95
     - 5.2546
     - 0
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.85
     - 9.0303
     - 100.33
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.9
     - 8.9753
     - 0
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - 8.3285
     - 0
   * - ss_cold_high_rc vdd=1.8 vcm_level=0.85
     - 9.4871
     - 91.148
   * - ss_cold_high_rc vdd=1.8 vcm_level=0.9
     - 9.9438
     - 92.78
   * - ss_cold_high_rc vdd=1.8 vcm_level=0.95
     - 10.074
     - 97.037
   * - ss_cold_high_rc vdd=1.89 vcm_level=0.85
     - 9.8077
     - 82.471
   * - ss_cold_high_rc vdd=1.89 vcm_level=0.9
     - 10.273
     - 81.011
   * - ss_cold_high_rc vdd=1.89 vcm_level=0.95
     - 10.687
     - 84.315
   * - ff_hot_low_rc vdd=1.71 vcm_level=0.85
     - 3.6506
     - 0
   * - ff_hot_low_rc vdd=1.71 vcm_level=0.9
     - 3.8364
     - 0
   * - ff_hot_low_rc vdd=1.71 vcm_level=0.95
     - 4.0414
     - 0
   * - ff_hot_low_rc vdd=1.8 vcm_level=0.85
     - 3.4701
     - 0
   * - ff_hot_low_rc vdd=1.8 vcm_level=0.9
     - 3.6533
     - 0
   * - ff_hot_low_rc vdd=1.8 vcm_level=0.95
     - 3.8281
     - 0
   * - ff_hot_low_rc vdd=1.89 vcm_level=0.85
     - 3.4329
     - 0
   * - ff_hot_low_rc vdd=1.89 vcm_level=0.9
     - 3.5216
     - 0
   * - ff_hot_low_rc vdd=1.89 vcm_level=0.95
     - 3.7195
     - 0
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.85
     - 8.8039
     - 0
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.9
     - 8.7953
     - 0
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.95
     - 8.2138
     - 0
   * - ss_cold_low_rc vdd=1.8 vcm_level=0.85
     - 9.1842
     - 87.006
   * - ss_cold_low_rc vdd=1.8 vcm_level=0.9
     - 9.6176
     - 90.644
   * - ss_cold_low_rc vdd=1.8 vcm_level=0.95
     - 9.734
     - 95.539
   * - ss_cold_low_rc vdd=1.89 vcm_level=0.85
     - 9.3039
     - 77.601
   * - ss_cold_low_rc vdd=1.89 vcm_level=0.9
     - 9.7563
     - 79.791
   * - ss_cold_low_rc vdd=1.89 vcm_level=0.95
     - 10.144
     - 81.616
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.85
     - 3.5857
     - 0
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.9
     - 3.7812
     - 0
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.95
     - 3.9861
     - 0
   * - ff_hot_high_rc vdd=1.8 vcm_level=0.85
     - 3.5325
     - 0
   * - ff_hot_high_rc vdd=1.8 vcm_level=0.9
     - 3.6157
     - 0
   * - ff_hot_high_rc vdd=1.8 vcm_level=0.95
     - 3.7654
     - 0
   * - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - 3.5892
     - 0
   * - ff_hot_high_rc vdd=1.89 vcm_level=0.9
     - 3.6466
     - 0
   * - ff_hot_high_rc vdd=1.89 vcm_level=0.95
     - 3.7192
     - 0

.. generated amplifier reported end

Rows not run at the crossings
-----------------------------

.. generated amplifier omitted begin

- ``gain_mismatch`` (``ac.gain_100k``): it needs 40 mismatch samples a case, and the crossings run no mismatch samples; the sign-off judges it at the typical corner.
- ``thd`` (``thd.thd``): the ``thd`` bench is not run at the crossings: its 600 us transient is the longest of the benches, and its row is a stretch row, which the sign-off judges at the three locked corners.
- ``offset`` (``offset.iout``): it needs 40 mismatch samples a case, and the crossings run no mismatch samples; the sign-off judges it at the typical corner.
- ``mute_leak`` (``mute.leak``): the ``mute`` bench is not run at the crossings: the input mute is not built yet, and its row mute_leak is listed in signoff/pending.

.. generated amplifier omitted end

Comparator
==========

The ``trip``, ``delay``, ``supply`` and ``blanking`` benches of ``truma_comparator`` on the netlist that Magic extracts with wire resistance and capacitance, with the same corners and scaled wiring as the amplifier. The blanking must also end by 2 us at the crossings and exceed 1.3 times the amplifier's quiet time (199.42 ns at most, so 259 ns); the row ``blanking_time`` holds it to 650 to 900 ns. ``vcm_level`` drives ``vcm``. ``in`` carries the amplifier's output capacitance in ``trip`` and ``delay``.

Run
---

.. generated comparator run begin

- Commit ``70317fa``, run on a clean working tree.
- Date: 2026-12-27 02:33 UTC.
- Time: 45.7 min for every run of ``signoff sim`` and ``signoff extract``.
- Commands, in the order run, with the scaled netlists written after the extraction:

  - ``signoff sim build/crossings/comparator/crossings.toml trip delay supply blanking -j 3 --samples 0 --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/comparator/corners``
  - ``signoff extract signoff/comparator.toml truma_comparator -j 3 --to build/crossings/comparator/wiring --out build/crossings/comparator/wiring/extract_truma_comparator``
  - ``signoff sim build/crossings/comparator/scaled_ss_cold_high_rc.toml trip delay supply blanking -j 3 --samples 0 --corner ss_cold_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/comparator/ss_cold_high_rc``
  - ``signoff sim build/crossings/comparator/scaled_ff_hot_low_rc.toml trip delay supply blanking -j 3 --samples 0 --corner ff_hot_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/comparator/ff_hot_low_rc``
  - ``signoff sim build/crossings/comparator/scaled_ss_cold_low_rc.toml trip delay supply blanking -j 3 --samples 0 --corner ss_cold_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/comparator/ss_cold_low_rc``
  - ``signoff sim build/crossings/comparator/scaled_ff_hot_high_rc.toml trip delay supply blanking -j 3 --samples 0 --corner ff_hot_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/comparator/ff_hot_high_rc``

.. generated comparator run end

Cases
-----

.. generated comparator cases begin

9 process, temperature and RC corners, each at every combination of 1.71, 1.8, 1.89 on ``vdd`` and 0.85, 0.9, 0.95 on ``vcm_level``: 81 cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Resistor and capacitor models
     - Wiring
     - Kind
   * - ``tt``
     - tt
     - 27
     - nominal
     - as extracted
     - locked corner
   * - ``ss_cold``
     - ss
     - -40
     - high
     - as extracted
     - locked corner
   * - ``ff_hot``
     - ff
     - 85
     - low
     - as extracted
     - locked corner
   * - ``ss_hot``
     - ss
     - 85
     - high
     - as extracted
     - crossing
   * - ``ff_cold``
     - ff
     - -40
     - low
     - as extracted
     - crossing
   * - ``ss_cold_high_rc``
     - ss
     - -40
     - high
     - R times 1.328, C times 1
     - ``ss_cold`` with its own R and C
   * - ``ff_hot_low_rc``
     - ff
     - 85
     - low
     - R times 0.7188, C times 1
     - ``ff_hot`` with its own R and C
   * - ``ss_cold_low_rc``
     - ss
     - -40
     - low
     - R times 0.7188, C times 1
     - crossing
   * - ``ff_hot_high_rc``
     - ff
     - 85
     - high
     - R times 1.328, C times 1
     - crossing

.. generated comparator cases end

Wiring factors
--------------

.. generated comparator wiring begin

.. list-table::
   :header-rows: 1

   * - Layer
     - R min/nom
     - R max/nom
     - C min/nom
     - C max/nom
   * - li1
     - 0.7188
     - 1.328
     - 1
     - 1
   * - met1
     - 0.84
     - 1.16
     - 1
     - 1
   * - met2
     - 0.84
     - 1.16
     - 1
     - 1
   * - met3
     - 0.8085
     - 1.191
     - 1
     - 1

Every value of one layer gives the same ratio to nom, to within 0.01 %.

The low wiring is R times 0.7188, set by li1, and C times 1, set by every layer.

The high wiring is R times 1.328, set by li1, and C times 1, set by every layer.

The rules give the same capacitance at min, nom and max, so both copies keep the wire capacitance that Magic extracts.

.. generated comparator wiring end

Worst case of every row
-----------------------

.. generated comparator worst begin

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Judged at
     - Limit
     - Worst
     - Worst case
     - At every crossing
   * - ``trip_rise``
     - ``trip.rise``
     - every crossing
     - at least 9, at most 11 uA
     - 10.283 uA
     - ff_hot_low_rc vdd=1.8 vcm_level=0.85
     - met
   * - ``hysteresis``
     - ``trip.hysteresis``
     - every crossing
     - at least 0.5, at most 3 uA
     - 1.0832 uA
     - ss_hot vdd=1.89 vcm_level=0.9
     - met
   * - ``input_low``
     - ``trip.vin_min``
     - every crossing
     - at least 0.5 V
     - 0.84161 V
     - ff_cold vdd=1.71 vcm_level=0.85
     - met
   * - ``input_high``
     - ``trip.vin_max``
     - every crossing
     - at most 1.3 V
     - 0.95398 V
     - ff_hot vdd=1.89 vcm_level=0.95
     - met
   * - ``delay``
     - ``delay.t_delay``
     - every crossing
     - at most 100 ns
     - 73.103 ns
     - ss_hot vdd=1.89 vcm_level=0.9
     - met
   * - ``supply_on``
     - ``supply.idd_on``
     - every crossing
     - at most 50 uA
     - 35.424 uA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.95
     - met
   * - ``supply_pd``
     - ``supply.idd_pd``
     - every crossing
     - at most 100 nA
     - 2.8211 nA
     - ff_hot vdd=1.89 vcm_level=0.95
     - met
   * - ``input_at_trip``
     - ``trip.vin_trip``
     - every crossing
     - at least -15, at most 15 mV
     - -4.5711 mV
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``blanking_time``
     - ``blanking.blanking``
     - every crossing
     - at least 650, at most 900 ns
     - 837.86 ns
     - ss_cold_low_rc vdd=1.89 vcm_level=0.9
     - met
   * - ``wake_power_down``
     - ``blanking.wake_down``
     - every crossing
     - at most 0.18 V
     - 0.02718 V
     - ff_hot_high_rc vdd=1.89 vcm_level=0.95
     - met

.. generated comparator worst end

Scaled wiring against the corners
---------------------------------

.. generated comparator scaled begin

.. list-table::
   :header-rows: 1

   * - Row
     - ``ss_cold``
     - ``ss_cold_high_rc``
     - ``ss_cold_low_rc``
     - ``ff_hot``
     - ``ff_hot_low_rc``
     - ``ff_hot_high_rc``
   * - ``trip_rise``
     - 10.203 uA
     - 10.201 uA
     - 10.281 uA
     - 10.281 uA
     - 10.283 uA
     - 10.281 uA
   * - ``hysteresis``
     - 1.243 uA
     - 1.243 uA
     - 1.243 uA
     - 1.163 uA
     - 1.163 uA
     - 1.163 uA
   * - ``input_low``
     - 0.8451 V
     - 0.84511 V
     - 0.8446 V
     - 0.84923 V
     - 0.84929 V
     - 0.84925 V
   * - ``input_high``
     - 0.94928 V
     - 0.94948 V
     - 0.94931 V
     - 0.95398 V
     - 0.95372 V
     - 0.95371 V
   * - ``delay``
     - 67.854 ns
     - 67.962 ns
     - 67.76 ns
     - 67.387 ns
     - 67.365 ns
     - 67.41 ns
   * - ``supply_on``
     - 35.023 uA
     - 35.071 uA
     - 34.982 uA
     - 35.386 uA
     - 35.353 uA
     - 35.424 uA
   * - ``supply_pd``
     - 0.16143 nA
     - 0.16143 nA
     - 0.16143 nA
     - 2.8211 nA
     - 2.8211 nA
     - 2.8211 nA
   * - ``input_at_trip``
     - -3.951 mV
     - -4.5711 mV
     - -4.5024 mV
     - 3.4002 mV
     - 3.4204 mV
     - 3.4025 mV
   * - ``blanking_time``
     - 837.06 ns
     - 835.81 ns
     - 837.86 ns
     - 749.73 ns
     - 751.18 ns
     - 748.68 ns
   * - ``wake_power_down``
     - 0.019138 V
     - 0.024202 V
     - 0.014305 V
     - 0.021686 V
     - 0.016201 V
     - 0.02718 V

.. generated comparator scaled end

Misses
------

.. generated comparator misses begin

No case misses a row.

.. generated comparator misses end

Rows not run at the crossings
-----------------------------

.. generated comparator omitted begin

- ``trip_mismatch`` (``trip.rise``): it needs 40 mismatch samples a case, and the crossings run no mismatch samples; the sign-off judges it at the typical corner.
- ``trip_baseline_sink`` (``baseline.rise_sink``): the ``baseline`` bench is not run at the crossings: the auto-zero is not built yet, and its rows are listed in signoff/pending.
- ``trip_baseline_source`` (``baseline.rise_source``): the ``baseline`` bench is not run at the crossings: the auto-zero is not built yet, and its rows are listed in signoff/pending.
- ``trip_late`` (``late.rise_late``): the ``late`` bench is not run at the crossings: the auto-zero is not built yet, and its row trip_late is listed in signoff/pending.
- ``acquisition`` (``baseline.t_acquire``): the ``baseline`` bench is not run at the crossings: the auto-zero is not built yet, and its rows are listed in signoff/pending.

.. generated comparator omitted end

Receiver
========

The ``receiver`` bench of ``signoff/receiver.toml``: the amplifier's ``out`` joined to the comparator's ``in``, with ``pd`` and ``vcm`` shared, on the netlists that Magic extracts with wire capacitance alone, as the receiver's sign-off runs them. ``vcm_level`` drives the shared ``vcm``. The extraction holds no wire resistance, so no copy of scaled wiring is run. ``make receiver_rc`` runs the bench with wire resistance at the three corners and at the threshold's worst crossing below: there the threshold rises from 12.31 to 12.41 uA, 0.09 uA inside ``wake_threshold`` (its configuration run by hand on commit ``742ccf1``). The receiver's threshold is also drawn over mismatch samples of both blocks at tt, which the sign-off leaves out for time (*TRUMA architecture*, section *Receiver front end*).

Run
---

.. generated receiver run begin

- Commit ``cb29441``, run on a clean working tree.
- Date: 2026-12-27 03:21 UTC.
- Time: 136.1 min for every run of ``signoff sim`` and ``signoff extract``.
- Commands, in the order run, with the scaled netlists written after the extraction:

  - ``signoff sim build/crossings/receiver/crossings.toml receiver -j 3 --samples 0 --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/receiver/corners``
  - ``signoff sim build/crossings/receiver/samples.toml receiver -j 3 --samples 40 --corner tt --out build/crossings/receiver/samples``

.. generated receiver run end

Cases
-----

.. generated receiver cases begin

5 process, temperature and RC corners, each at every combination of 1.71, 1.8, 1.89 on ``vdd`` and 0.85, 0.9, 0.95 on ``vcm_level``: 45 cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Resistor and capacitor models
     - Wiring
     - Kind
   * - ``tt``
     - tt
     - 27
     - nominal
     - as extracted
     - locked corner
   * - ``ss_cold``
     - ss
     - -40
     - high
     - as extracted
     - locked corner
   * - ``ff_hot``
     - ff
     - 85
     - low
     - as extracted
     - locked corner
   * - ``ss_hot``
     - ss
     - 85
     - high
     - as extracted
     - crossing
   * - ``ff_cold``
     - ff
     - -40
     - low
     - as extracted
     - crossing

.. generated receiver cases end

Wiring factors
--------------

.. generated receiver wiring begin

No case was run on scaled wiring.

.. generated receiver wiring end

Worst case of every row
-----------------------

.. generated receiver worst begin

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Judged at
     - Limit
     - Worst
     - Worst case
     - At every crossing
   * - ``false_wake``
     - ``receiver.false_wakes``
     - every crossing
     - at most 0 pulses
     - 0 pulses
     - tt vdd=1.71 vcm_level=0.85
     - met
   * - ``wake_high``
     - ``receiver.wake_high``
     - every crossing
     - at least 1.62 V
     - 1.71 V
     - ff_hot vdd=1.71 vcm_level=0.9
     - met
   * - ``wake_low``
     - ``receiver.wake_low``
     - every crossing
     - at most 0.18 V
     - 1.1998e-05 V
     - ff_hot vdd=1.89 vcm_level=0.85
     - met
   * - ``wake_delay``
     - ``receiver.t_wake``
     - every crossing
     - at most 200 ns
     - 86.724 ns
     - ff_hot vdd=1.89 vcm_level=0.85
     - met
   * - ``wake_threshold``
     - ``receiver.threshold``
     - every crossing
     - at least 7.5, at most 12.5 uA
     - 12.273 uA
     - ff_hot vdd=1.89 vcm_level=0.85
     - met
   * - ``false_wake_small_input``
     - ``receiver.false_wakes_5u``
     - every crossing
     - at most 0 pulses
     - 0 pulses
     - tt vdd=1.71 vcm_level=0.85
     - met

.. generated receiver worst end

Scaled wiring against the corners
---------------------------------

.. generated receiver scaled begin

No case was run on scaled wiring.

.. generated receiver scaled end

Misses
------

.. generated receiver misses begin

No case misses a row.

.. generated receiver misses end

Threshold over mismatch samples
-------------------------------

The samples' spread comes from the amplifier's offset mismatch: the amplifier's sign-off on commit ``f1347a2`` gives its output current over 40 samples at tt a mean minus and plus 3 sigma of -9.07 and +8.16 uA, a standard deviation of about 2.9 uA, which the threshold takes one for one. The same run of the samples printed ``t_wake`` from 55.4 to 347 ns, past the 200 ns of ``wake_delay`` in 9 of the 40 samples, those whose threshold is highest, where the 20 uA step overdrives the comparator least (347 ns in sample 31, at 16.59 uA); no row judges the receiver over mismatch, and the case is listed in ``signoff/pending`` as ``truma:miss:receiver_threshold_mismatch``.

.. generated receiver samples begin

``receiver.threshold`` over 40 mismatch samples of fixed seeds at ``tt`` (``signoff sim --samples 40``), held to the limits of ``wake_threshold`` (at least 7.5, at most 12.5 uA):

- mean 10.539 uA, standard deviation 2.3315 uA (n - 1)
- mean minus and plus 3 sigma: 3.5444 uA and 17.534 uA
- least 5.8369 uA (sample 6), greatest 15.514 uA (sample 24)
- 11 of 40 samples outside the limits: 4 (13.32 uA), 6 (5.8369 uA), 7 (13.66 uA), 17 (14.767 uA), 23 (14.39 uA), 24 (15.514 uA), 27 (12.963 uA), 30 (13.331 uA), 31 (5.8742 uA), 33 (13.006 uA), 36 (13.923 uA)

.. generated receiver samples end

Rows not run at the crossings
-----------------------------

.. generated receiver omitted begin

- ``wake_threshold_mismatch`` (``mismatch.threshold``): the ``mismatch`` bench is not run at the crossings: the auto-zero and the mismatch bench are not built yet, and their rows are listed in signoff/pending.
- ``wake_delay_mismatch`` (``mismatch.t_wake``): the ``mismatch`` bench is not run at the crossings: the auto-zero and the mismatch bench are not built yet, and their rows are listed in signoff/pending.
- ``wake_signal_at_release`` (``receiver.t_wake_held``): the row is not judged at the crossings: the receiver bench prints no t_wake_held until the auto-zero is built; the row is listed in signoff/pending.
- ``supply_pd`` (``receiver.idd_pd``): the row is not judged at the crossings: the receiver bench prints no idd_pd until the amplifier's mute is built; the row is listed in signoff/pending.

.. generated receiver omitted end
