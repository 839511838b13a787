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
.. generated amplifier run end

Cases
-----

.. generated amplifier cases begin
.. generated amplifier cases end

Wiring factors
--------------

.. generated amplifier wiring begin
.. generated amplifier wiring end

Worst case of every row
-----------------------

.. generated amplifier worst begin
.. generated amplifier worst end

Scaled wiring against the corners
---------------------------------

Each value is the row's worst over the cases of one corner that lie within the row's conditions, for each corner of scaled wiring beside the locked corner of the same process and temperature.

.. generated amplifier scaled begin
.. generated amplifier scaled end

Misses
------

.. generated amplifier misses begin
.. generated amplifier misses end

Rows not run at the crossings
-----------------------------

.. generated amplifier omitted begin
.. generated amplifier omitted end
