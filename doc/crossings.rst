.. the prose is written by hand; the lines between each pair of "generated" comments are written by
   make crossings BLOCK=... (python -m truma.crossings) from doc/crossings/BLOCK.csv and the block's limits

Blocks at their crossings
=========================

The sign-off judges each block at its three locked corners. This study runs a block's benches with ``signoff sim`` at the crossings that the specification allows (*TRUMA architecture*, sections *Verification* and *Margins at the crossings*): every corner at every combination of the swept supply and ``vcm_level``, with no mismatch samples. Each block's cases come from the table ``designs/BLOCK/crossings.toml``: its configuration, cells, benches, sweep and corners. ``make crossings BLOCK=NAME`` runs them on a committed tree and refuses a tree with uncommitted paths.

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

- Commit ``5dc0973``, run on a clean working tree.
- Date: 2026-12-25 23:19 UTC.
- Time: 39.8 min for every run of ``signoff sim`` and ``signoff extract``.
- Commands, in the order run, with the scaled netlists written after the extraction:

  - ``signoff sim build/crossings/amplifier/crossings.toml ac supply offset startup -j 3 --samples 0 --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/corners``
  - ``signoff extract signoff/amplifier.toml truma_amplifier -j 3 --to build/crossings/amplifier/wiring --out build/crossings/amplifier/wiring/extract_truma_amplifier``
  - ``signoff sim build/crossings/amplifier/scaled_ss_cold_high_rc.toml ac supply offset startup -j 3 --samples 0 --corner ss_cold_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ss_cold_high_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ff_hot_low_rc.toml ac supply offset startup -j 3 --samples 0 --corner ff_hot_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ff_hot_low_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ss_cold_low_rc.toml ac supply offset startup -j 3 --samples 0 --corner ss_cold_low_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ss_cold_low_rc``
  - ``signoff sim build/crossings/amplifier/scaled_ff_hot_high_rc.toml ac supply offset startup -j 3 --samples 0 --corner ff_hot_high_rc --at vdd=1.71,1.8,1.89 --at vcm_level=0.85,0.9,0.95 --out build/crossings/amplifier/ff_hot_high_rc``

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
     - 0.95147 A/A
     - ff_hot_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``input_resistance``
     - ``ac.rin_1meg``
     - every crossing
     - at most 1000 Ohm
     - 980.61 Ohm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``bandwidth``
     - ``ac.f3db``
     - every crossing
     - at least 100 MHz
     - 95.438 MHz
     - ss_hot vdd=1.71 vcm_level=0.95
     - missed at 12 of 81
   * - ``supply_on``
     - ``supply.idd_on``
     - every crossing
     - at most 250 uA
     - 233.81 uA
     - ff_hot_low_rc vdd=1.89 vcm_level=0.95
     - met
   * - ``supply_pd``
     - ``supply.idd_pd``
     - every crossing
     - at most 100 nA
     - 53.235 nA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.95
     - met
   * - ``startup``
     - ``startup.t_settle``
     - every crossing
     - at most 500 ns
     - 594.29 ns
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - missed at 9 of 81
   * - ``output_resistance``
     - ``ac.rout``
     - every crossing
     - at least 50 kOhm
     - 171.78 kOhm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met (stretch)
   * - ``input_resistance_low_supply``
     - ``ac.rin_1meg``
     - vdd 1.71, vcm_level 0.95
     - at most 1000 Ohm
     - 980.61 Ohm
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``offset_corners``
     - ``offset.iout``
     - every crossing
     - at least -2.5, at most 2.5 uA
     - -1.3345 uA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - met
   * - ``offset_low_supply``
     - ``offset.iout``
     - vdd 1.71, vcm_level 0.95
     - at least -2.5, at most 2.5 uA
     - -0.88365 uA
     - ff_hot_high_rc vdd=1.71 vcm_level=0.95
     - met
   * - ``offset_high_supply``
     - ``offset.iout``
     - vdd 1.89, vcm_level 0.85
     - at least -2.5, at most 2.5 uA
     - -1.3345 uA
     - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - met
   * - ``bandwidth_low_supply``
     - ``ac.f3db``
     - vdd 1.71, vcm_level 0.85 or 0.95
     - at least 100 MHz
     - 95.438 MHz
     - ss_hot vdd=1.71 vcm_level=0.95
     - missed at 7 of 18
   * - ``startup_low_supply``
     - ``startup.t_settle``
     - vdd 1.71, vcm_level 0.85 or 0.95
     - at most 500 ns
     - 594.29 ns
     - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - missed at 6 of 18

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
     - 1.0069 A/A
     - 1.0047 A/A
     - 1.0088 A/A
     - 0.95363 A/A
     - 0.95547 A/A
     - 0.95147 A/A
   * - ``input_resistance``
     - 950.22 Ohm
     - 980.61 Ohm
     - 924.46 Ohm
     - 787.8 Ohm
     - 766.6 Ohm
     - 812.56 Ohm
   * - ``bandwidth``
     - 101.33 MHz
     - 98.891 MHz
     - 103.38 MHz
     - 99.372 MHz
     - 101.72 MHz
     - 96.547 MHz
   * - ``supply_on``
     - 184.88 uA
     - 184.32 uA
     - 185.36 uA
     - 233.42 uA
     - 233.81 uA
     - 232.99 uA
   * - ``supply_pd``
     - 0.16007 nA
     - 0.16027 nA
     - 0.16029 nA
     - 53.223 nA
     - 53.213 nA
     - 53.235 nA
   * - ``startup``
     - 594.02 ns
     - 594.29 ns
     - 592.48 ns
     - 228.33 ns
     - 228.13 ns
     - 224.72 ns
   * - ``output_resistance``
     - 178.23 kOhm
     - 171.78 kOhm
     - 184.04 kOhm
     - 349.08 kOhm
     - 349.62 kOhm
     - 348.13 kOhm
   * - ``input_resistance_low_supply``
     - 950.22 Ohm
     - 980.61 Ohm
     - 924.46 Ohm
     - 787.8 Ohm
     - 766.6 Ohm
     - 812.56 Ohm
   * - ``offset_corners``
     - 0.46322 uA
     - 0.41879 uA
     - 0.50378 uA
     - -1.1547 uA
     - -0.99595 uA
     - -1.3345 uA
   * - ``offset_low_supply``
     - 0.46322 uA
     - 0.41879 uA
     - 0.50378 uA
     - -0.70873 uA
     - -0.55381 uA
     - -0.88365 uA
   * - ``offset_high_supply``
     - -0.10908 uA
     - -0.19754 uA
     - -0.031096 uA
     - -1.1547 uA
     - -0.99595 uA
     - -1.3345 uA
   * - ``bandwidth_low_supply``
     - 101.33 MHz
     - 98.891 MHz
     - 103.38 MHz
     - 99.372 MHz
     - 101.72 MHz
     - 96.547 MHz
   * - ``startup_low_supply``
     - 594.02 ns
     - 594.29 ns
     - 592.48 ns
     - 228.33 ns
     - 228.13 ns
     - 224.72 ns

.. generated amplifier scaled end

Misses
------

.. generated amplifier misses begin

20 of 81 cases miss at least one row, 20 of them a row that is not a stretch row. Each value is the row's worst at that case.

.. list-table::
   :header-rows: 1

   * - Case
     - Rows missed
   * - ss_cold vdd=1.71 vcm_level=0.85
     - ``startup`` 518.02 ns, ``startup_low_supply`` 518.02 ns
   * - ss_cold vdd=1.71 vcm_level=0.9
     - ``startup`` 536.01 ns
   * - ss_cold vdd=1.71 vcm_level=0.95
     - ``startup`` 594.02 ns, ``startup_low_supply`` 594.02 ns
   * - ff_hot vdd=1.71 vcm_level=0.85
     - ``bandwidth`` 99.372 MHz, ``bandwidth_low_supply`` 99.372 MHz
   * - ff_hot vdd=1.71 vcm_level=0.95
     - ``bandwidth`` 99.935 MHz, ``bandwidth_low_supply`` 99.935 MHz
   * - ss_hot vdd=1.71 vcm_level=0.85
     - ``bandwidth`` 99.861 MHz, ``bandwidth_low_supply`` 99.861 MHz
   * - ss_hot vdd=1.71 vcm_level=0.9
     - ``bandwidth`` 99.138 MHz
   * - ss_hot vdd=1.71 vcm_level=0.95
     - ``bandwidth`` 95.438 MHz, ``bandwidth_low_supply`` 95.438 MHz
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.85
     - ``startup`` 516.33 ns, ``startup_low_supply`` 516.33 ns
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.9
     - ``startup`` 534.3 ns
   * - ss_cold_high_rc vdd=1.71 vcm_level=0.95
     - ``bandwidth`` 98.891 MHz, ``startup`` 594.29 ns, ``bandwidth_low_supply`` 98.891 MHz, ``startup_low_supply`` 594.29 ns
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.85
     - ``startup`` 520.48 ns, ``startup_low_supply`` 520.48 ns
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.9
     - ``startup`` 536.47 ns
   * - ss_cold_low_rc vdd=1.71 vcm_level=0.95
     - ``startup`` 592.48 ns, ``startup_low_supply`` 592.48 ns
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.85
     - ``bandwidth`` 96.547 MHz, ``bandwidth_low_supply`` 96.547 MHz
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.9
     - ``bandwidth`` 97.547 MHz
   * - ff_hot_high_rc vdd=1.71 vcm_level=0.95
     - ``bandwidth`` 97.17 MHz, ``bandwidth_low_supply`` 97.17 MHz
   * - ff_hot_high_rc vdd=1.8 vcm_level=0.85
     - ``bandwidth`` 98.026 MHz
   * - ff_hot_high_rc vdd=1.8 vcm_level=0.9
     - ``bandwidth`` 99.36 MHz
   * - ff_hot_high_rc vdd=1.89 vcm_level=0.85
     - ``bandwidth`` 99.234 MHz

.. generated amplifier misses end

Output while it starts with 5 uA held on ``in``
-----------------------------------------------

The fourth run of the ``startup`` bench holds 5 uA into ``in`` from a PMOS mirror of the bench, which stops at ``vdd`` while the input switch is open in power-down, through the power-down and the release. ``peak_5u`` is the greatest current into ``out`` after the release (uA), and ``t_quiet`` the last time after the release at which that current exceeds 9 uA (ns, 0 when it never does). Neither is a row of the specification; the comparator's blanking is sized from them.

.. generated amplifier reported begin
.. generated amplifier reported end

Rows not run at the crossings
-----------------------------

.. generated amplifier omitted begin

- ``gain_mismatch`` (``ac.gain_100k``): it needs 40 mismatch samples a case, and the crossings run no mismatch samples; the sign-off judges it at the typical corner.
- ``thd`` (``thd.thd``): the ``thd`` bench is not run at the crossings: its 600 us transient is the longest of the benches, and its row is a stretch row, which the sign-off judges at the three locked corners.
- ``offset`` (``offset.iout``): it needs 40 mismatch samples a case, and the crossings run no mismatch samples; the sign-off judges it at the typical corner.

.. generated amplifier omitted end
