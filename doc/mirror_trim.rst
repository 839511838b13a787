Mirror trim study
=================

Design
------

The grid's two trim cells, ``mirror_nfet_01v8_lvt_trim_nf4`` and ``mirror_pfet_01v8_lvt_trim_nf4``, are 1:1 mirrors of one four-finger unit a side, with input fingers of 2.0 um and output fingers of 1.95 um, all at l = 0.5 um. The row is ``D A A B B B B A A D``, and the drawn ratio is 1.95 / 2.0 = 0.975, a trim of 2.5 %. The mirrors bench puts 10 uA into ``in``, 2.5 uA a finger, and holds both drains at 0.9 V. The specification's row ``mirror_ratio`` asks that the output current lie within 1 % of the drawn ratio times the input current.

Result
------

The row is met on both trim cells at every corner. The other 54 mirrors of the grid lie within 0.01 %.

.. list-table:: ratio error of the extracted trim cells, ``signoff run signoff/primitives.toml`` in ``make check``
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - ``nfet_01v8_lvt``
     - -0.28 %
     - -0.79 %
     - +0.05 %
   * - ``pfet_01v8_lvt``
     - +0.75 %
     - +0.80 %
     - +0.79 %

The trim study (``make trim``) gives the same six figures from the schematic view to within 0.00001 %.

How the width was chosen
------------------------

The grid first drew the trim cells with 1.9 um output fingers, a drawn ratio of 0.95. The extracted cells then missed the row on ``pfet_01v8_lvt`` at every corner and on ``nfet_01v8_lvt`` at ss_cold, and the analysis, the width sweep and the three attempts below are the record of that first grid.

.. list-table:: ratio error of the extracted 1.9 um trim cells, first grid
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - ``nfet_01v8_lvt``
     - -0.58 %
     - -1.61 %
     - +0.10 %
   * - ``pfet_01v8_lvt``
     - +1.54 %
     - +1.64 %
     - +1.62 %

Analysis
~~~~~~~~

The error is the kit's model, not the layout. Both finger widths lie in the same model bin, 1 to 3 um wide, and within it the current per width of a finger at 2.5 uA changes with the width. For each 1 % that the finger narrows, it rises by about 0.3 % for ``pfet_01v8_lvt`` at every corner, and for ``nfet_01v8_lvt`` it falls by about 0.12 % at tt and 0.32 % at ss_cold and rises by 0.02 % at ff_hot. A 5 % trim therefore misses its drawn ratio by up to 1.6 %. The error is the same to six digits whatever the layout around the fingers, because the extracted netlist gives each finger only w, l and its diffusion, and the diffusion does not enter the DC current.

The trim study (``make trim``) simulates the 1:1 nf4 mirror of each device from its schematic view over output finger widths of 1.80 to 2.00 um in 10 nm steps, at the three corners, with the kit's ngspice start-up file. At 1.9 um it gave the extracted figures of the first grid to six digits, a second simulation of the sign-off figure.

.. list-table:: ratio error against output finger width, ``make trim``
   :header-rows: 1

   * - Output finger
     - ``nfet_01v8_lvt`` tt / ss_cold / ff_hot
     - ``pfet_01v8_lvt`` tt / ss_cold / ff_hot
   * - 1.80 um
     - -1.24 / -3.39 / +0.21 %
     - +3.21 / +3.42 / +3.37 %
   * - 1.85 um
     - -0.90 / -2.48 / +0.16 %
     - +2.36 / +2.51 / +2.48 %
   * - 1.90 um
     - -0.58 / -1.61 / +0.10 %
     - +1.54 / +1.64 / +1.62 %
   * - 1.93 um
     - -0.40 / -1.11 / +0.07 %
     - +1.06 / +1.13 / +1.11 %
   * - 1.94 um
     - -0.34 / -0.95 / +0.06 %
     - +0.91 / +0.96 / +0.95 %
   * - 1.95 um
     - -0.28 / -0.79 / +0.05 %
     - +0.75 / +0.80 / +0.79 %
   * - 2.00 um
     - 0.00 / 0.00 / 0.00 %
     - -0.01 / -0.01 / -0.01 %

A trim of at most 3 % of the finger width (1.94 um) meets the row at all three corners for both devices, and a 5 % trim cannot. The grid now draws 1.95 um, a 2.5 % trim of about the size of the gain trims of M6 and M8, which meets the row with a margin of 0.2 % at its worst (``pfet_01v8_lvt``, ss_cold).

Attempts
~~~~~~~~

The attempts were made on the first grid at 1.9 um. Attempt 1 is the sign-off of ``make check``. Attempts 2 and 3 were built in copies of the project, changed as the row column shows, and judged by ``signoff run signoff/primitives.toml --only pex,spec``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Row
     - nfet tt / ss_cold / ff_hot
     - pfet tt / ss_cold / ff_hot
   * - 1. as drawn, one dummy finger at each end
     - ``D A A B B B B A A D``
     - -0.58 / -1.61 / +0.10 %
     - +1.54 / +1.64 / +1.62 %
   * - 2. two dummy fingers at each end
     - ``D D A A B B B B A A D D``
     - -0.58 / -1.61 / +0.10 %
     - +1.54 / +1.64 / +1.62 %
   * - 3. output fingers at the row ends, dummies 1.9 um wide
     - ``D B B A A A A B B D``
     - -0.58 / -1.61 / +0.10 %
     - +1.54 / +1.64 / +1.62 %

Consequence for the amplifier
-----------------------------

A trim is set by simulation of the extracted fingers, not by its drawn ratio: the sizing sweeps the output finger widths of M6 and M8 against the gain and the mean output current, and those sweeps see the same width dependence.

Schematic view
--------------

The study first ran with the schematic view writing each device as one instance with ``w`` the total width and ``nf`` fingers. That instance simulated apart from the extracted fingers: without the kit's start-up file ngspice picks the model bin of a transistor as wide as all fingers together, and with it the kit's device wrapper still takes each corner's threshold shift from the total width. At ss and -40 C a four-finger 2 um ``pfet_01v8_lvt`` unit at VSG = 0.52 V carried 8 % more current than four single 2 um devices, and the trim study gave +1.90 % at ss_cold against the sign-off's +1.64 %. The SPICE view now writes one instance a finger, as extraction does, and ``tests/test_views.py`` holds the view to four single devices at ss and -40 C.
