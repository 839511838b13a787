Design review
=============

The plan for the TRUMA primitives, the class-AB current amplifier and the current comparator was worked through by readers who had no part in it. Concrete cases (headroom, range, stability and start-up at the worst corner, with real loads and parasitics) were taken through it by hand, and only faults with a failing case were kept.

Every finding R1 to R9 led to a change of the plan, and no limit of the specification was changed. Rows C1 to C3 come from a second reading of the plan and the specification, made without simulation after the primitives were built. In the second round of the design review a reviewer then took the plan's answers to them through single-device and sub-circuit runs at the three corners, and rows R10 and R11 came out of that round. The plan was fixed as the rows below state, again without changing a limit. The simulated figures in rows C2, C3 and R10 are those of the second round, taken on single devices and on the unsized schematic, and none of them is a run of this project.

Rows R12 to R19 come from a third round, after the amplifier was signed off. Runs of the extracted block at the crossings, its output current at every corner and a reading of the open-item list gave R12 to R15. Readers who had no part in the plan then worked the interfaces between the amplifier, the comparator and the receiver by hand, found that the budget of R15 did not close, and added R16 to R19. Again no limit was changed. Rows R12 to R19 are met, R13 on the extracted comparator and R15 on the receiver bench, which joins both extracted blocks.

Rows R20 to R30 come from a fourth round, in which the signed-off amplifier was run at limits that no row judged yet, and the interfaces and budgets of the changed plan were then worked by hand. The locked rows ``startup_low_supply`` and ``bandwidth_low_supply`` came of R20 and R21, and the amplifier was resized for them. R20, R21, R23, R24, R26, R27 and R28 are met on the amplifier, and R22, R25, R29 and R30 on the receiver bench. The sign-off figures of R20 to R30 are those of the KLU sign-off run of 2026-12-26 on the sizes and layout of commit ``caf130c``, and the crossings those of ``make crossings BLOCK=amplifier`` on that commit, unless a row names another run.

Rows C1 and R10 are met on the amplifier, on its schematic and after extraction, and C2, C3 and R11 on the receiver bench. Of the parts named in the last column, the primitives of the grid exist now (unit transistors, mirrors, common-centroid pairs, unit arrays and the three guard rings), with their SPICE, GDS and LEF views and ``signoff run signoff/primitives.toml`` in CI. The amplifier exists with its schematic, layout and benches, and is judged after extraction. The comparator exists with its schematic, layout and benches, and is judged after extraction (``signoff run signoff/comparator.toml`` on commit ``af861e5``). The ``receiver`` bench joins both extracted blocks and is judged by ``signoff run signoff/receiver.toml`` on commit ``aa9192b``, and the receiver's crossings and mismatch samples are those of ``make crossings BLOCK=receiver`` on commit ``aa9192b`` (the Blocks at their crossings document, Receiver).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ``pd`` high at any corner, G3 was pulled to ``vdd`` while the n-well of M4 sits on Y at 0.9 V, which forward-biases the p+ drain of M4 by 0.9 V. The current flows from ``vdd`` into ``vcm`` and exceeds the specification's 100 nA by orders of magnitude, and the schematic hides it while the kit defaults ``ad`` and ``pd`` to zero.
     - high
     - G1 and G3 are parked at Y by ``nfet_01v8_lvt`` switches, and every gate is parked at the source and body potential of its device (the architecture, Power-down and start-up). The SPICE view writes ``as``, ``ad``, ``ps`` and ``pd`` from the drawn diffusion.
     - The SPICE view writes the four diffusion parameters now, and ``tests/test_views.py::test_diffusion_parasitics_match_hand_calculation`` compares them with a hand calculation for ``unit_nfet_01v8_lvt_nf3``. G1 and G3 are parked at Y by ``park1`` and ``park3`` in ``designs/amplifier/amplifier.py``, and ``spec:supply_pd`` of ``signoff run signoff/amplifier.toml`` meets the row at the three corners after extraction (at most 46.1 nA, at ff_hot).
   * - R2
     - With ``pd`` high at ff and 85 C, G5 was pulled to ``vdd``, and M5 conducts backwards at zero VGS into the header output H while M6 leaks from H into ``out``. The path carries 0.1 to 4 uA depending on the length of M5 and M6, which fails the power-down row and leaves the fault ``pd_switch_removed`` unable to turn a passing row into a failing one.
     - high
     - G5 is parked at H by a transmission gate, and the wells of M5 and M6 stay on ``vdd``, which leaves the header as the one path from ``vdd``. A schematic run with this arrangement drew 33 nA at ff and 85 C, and 700 nA with the header shorted.
     - The header and the transmission gate on G5 are in the description, and ``spec:supply_pd`` holds at ``ff_hot`` after extraction (46.1 nA). The fault ``pd_switch_removed`` moves M5, M6 and the gate off H onto ``vdd``, and ``spec:supply_pd`` catches it with 533.8 nA at ``ff_hot``.
   * - R3
     - In every mirror cell the diode input settles near its VGS (0.35 to 0.6 V at 10 uA per unit) while the output is held at 0.9 V. Channel-length modulation then gives a ratio error of 2 to 10 % against the specification's 1 %.
     - high
     - The ``mirrors`` bench drives 10 uA per input unit, holds the output at 0.9 V and servos the source rail until the input drain is at 0.9 V as well, with the body on a separate rail. The row description states these conditions, and its limit is unchanged.
     - The ``mirrors`` bench (``designs/primitives/benches/mirrors.sp``) and ``spec:mirror_ratio`` on the 56 extracted mirror cells at ``tt``, ``ss_cold`` and ``ff_hot`` in ``signoff run signoff/primitives.toml``. The 54 mirrors with equal fingers lie within 0.01 %. The two trim cells, with 1.95 um output fingers, reach at most +0.80 % against the limit of 1 % (see R6).
   * - R4
     - At ss and -40 C with M1 and M2 on the substrate, VGS2 carries 0.2 V of body effect and leaves M9 with a VSD of 0.11 V, against a VDSAT of at least 0.08 V. The deep n-well fallback named in the plan needed two isolated p-wells, split the array and had no primitive, ring kind or grid cell.
     - high
     - M1 and M2 form one array in one isolated p-well on Y, and M3 and M4 one array in one n-well on Y, so neither pair has a DC body effect. The primitives gain an ``isolated`` well and a ``deep_nwell`` ring kind with grid cells, and the unsized schematic then kept 51 to 110 mV of margin at ss and -40 C.
     - The ``isolated`` well and the ``deep_nwell`` ring kind, with the grid cells ``unit_nfet_01v8_lvt_dnw_nf1`` to ``nf8``, ``array_nfet_01v8_lvt_dnw_nf1`` to ``nf8`` and ``ring_deep_nwell``, which pass ``drc``, ``lvs``, ``pex`` and ``lef``; LVS matches their NMOS bodies on the p-well net ``b``, which is a port apart from the substrate. The n-well array of M3 and M4 is drawn by ``array_pfet_01v8_lvt_nf1`` to ``nf8``. ``tests/test_ring.py`` checks the well enclosures of the ring. The VDS minus VDSAT margins of at least 50 mV follow in the sizing report, and ``spec:input_resistance`` with the amplifier benches.
   * - R5
     - Because I1 equals I3 at X, the output offset depends on M5 to M6 and M7 to M8 alone. With the matching constants of the kit and the sizes of *Problems and Properties of a Current Amplifier When Realized in Ultra Deep Sub-micron Technology*, 3 sigma at tt over 40 samples is 5.3 to 10 uA against the specification's 5 uA.
     - medium
     - The sizing enlarges M5 to M8 until a fixed-seed Monte Carlo run at tt gives at most 5 uA at 3 sigma, and then checks the G5 mirror pole against the bandwidth row at ss and -40 C. M6 and M8 are trimmed for a gain of 1.00 and zero mean offset.
     - Not built yet. It comes with the sizing and its Monte Carlo offset, and with the stretch row ``offset`` over 40 samples.
   * - R6
     - A gain trim of 0.99 needs a unit ratio of 99:100, which means fingers narrower than 0.42 um or 199 fingers. Rounding drops the trim without notice and a trim above 1 % fails LVS on size, and the 2:3:3 group of M12, M11 and M13 is not a two-port mirror.
     - medium
     - The output units of a ``Mirror`` may have a finger width of their own, with the same l and finger count. Groups of three or more devices are drawn as a ``UnitArray``.
     - The mirror's ``output_w`` field and the grid cells ``mirror_*_trim_nf4``, which pass ``drc``, ``lvs``, ``pex`` and ``lef``, and ``tests/test_mirror.py::test_trim_drawn_ratio_against_hand_calculation``. In the kit's models the current per width of a finger depends on its width, so a trim misses its drawn ratio by about 0.3 times its own size. The mirror trim study found the first 1.9 um trim out of reach of ``mirror_ratio`` (up to +1.64 %), and the grid now draws 1.95 um, which meets it with at most +0.80 %. A trim is therefore set by simulation and not by its drawn ratio. The three-device group is the ``UnitArray`` of the grid cells ``array3_nfet_01v8_nf2`` and ``array3_pfet_01v8_nf2`` (pattern ``D A B C C B A D``), which pass ``drc``, ``lvs``, ``pex`` and ``lef``, with centroids checked against a hand calculation in ``tests/test_array.py``. The amplifier LVS and the fault ``m6_half_width`` come with the amplifier.
   * - R7
     - The output current is a difference of two branches, and at a 20 uA input a branch that is 20 % low moves it by only 0.36 uA, inside its 2 % band. With no input, 2 % of the supply current is 3.4 uA, which lets the 60 uA output branch be 5.7 % off.
     - medium
     - H, G5 and G7 are labelled in the top cell, and the bench judges VSG6 and VGS8 against a band of 0.02/(gm/ID), with the largest gm/ID of M6 and M8 taken from the sizing report. The output-current runs remain as further runs, with the input stepped on at the release.
     - The ``startup`` bench judges VSG6 and VGS8 against 0.02/(gm/ID) with the largest gm/ID of M6 and M8 that ``make sizing`` writes to ``sizes.toml``, and two more runs step +20 and -20 uA onto ``in`` at the release. ``spec:startup`` takes the worst of the three and gives 72 to 109 ns at the three corners after extraction. The measurement (``designs/amplifier/benches/measure.py``) is held to an RC step in ``tests/test_measure.py``.
   * - R8
     - The check took a ring to be tap that encloses diffusion, and an open ring to be one that is not a closed loop. A ring with a gap encloses nothing and was reported as no ring at all, ring cells without devices were not judged, and the fault ``ring_open`` could not print ``open``.
     - medium
     - Every connected tap region is a candidate. A candidate with a hole is a closed ring judged hole by hole, a candidate without one is reported ``open`` with the ends of the gap, diffusion in no hole is reported ``missing``, and empty ring cells are judged on closure and taps.
     - The guard-ring check ``python -m truma.checks.rings``, run by ``make check`` on every built grid cell, and ``tests/test_rings_check.py`` on the cases drawn by ``tests/cases/rings/draw.py``: a gapped ring with a device and a gapped empty ring (each ``open`` at the gap), a closed empty ring, two rings sharing a side, contacts just past and just within 5 um, diffusion with no ring or with a ring of the wrong kind (``missing``), two open rings and two untapped stretches of unequal size in both orders, and an unreadable and a missing file. The fault ``ring_open`` is caught by ``signoff run signoff/primitives.toml``.
   * - R9
     - The start-up bench held a 20 uA input through power-down. With every device off, X rose until M3 conducted, to about 2.4 V with G3 at ``vdd``, which is beyond the rating of the 1.8 V devices.
     - low
     - With G3 parked at Y, X is limited to about Y plus the PMOS threshold. The bench steps the input on at the release, because the envelope detector wakes together with the amplifier.
     - G3 is parked at Y, X is parked at Y by the clamp, and the input switch is open in power-down, so the input no longer reaches X. The ``startup`` bench steps the input on at the release (``spec:startup``).
   * - C1
     - With ``pd`` high, ``vcm`` at 0.9 V and the envelope detector off at 0 V, M1 conducts with 0.9 V of VGS and a p-well to source junction forward-biased by 0.9 V, because nothing isolates X while G1 and the p-well sit on Y. The ``vcm`` source then supplies far more than the specification's 100 nA, and the deep n-well on ``vdd`` collects as a parasitic NPN. With ``in`` at 0.9 V instead, M3 (48/0.5 LVT) leaks up to 0.7 uA at ff through the G7 switch (the architecture, Technology). The ``supply`` bench as first planned set no condition on ``in`` and passed with the pin open.
     - high
     - An ``nfet_01v8_lvt`` input switch joins ``in`` to X and is off in power-down (see R10), and an ``nfet_01v8`` clamp parks X at Y (the architecture, Power-down and start-up). ``idd_pd`` counts the current of the ``in`` pin together with the ``vdd`` and ``vcm`` currents, and the ``supply`` bench prints and judges it with ``in`` held by a source at 0, 0.9 and 1.8 V. The description of ``supply_pd`` states these conditions, and its limit of 100 nA is unchanged.
     - The input switch, the X clamp and the ``supply`` bench exist, and ``spec:supply_pd`` meets the row with ``in`` at 0, 0.9 and 1.8 V at every corner. With X parked at Y, M3 still leaked about 0.6 uA from X into G7 at ff and 85 C (652 nA of ``idd_pd`` without the foot switch), so a foot switch (``foot``, ``nfet_01v8_lvt``, off in power-down) opens the drain of M3. After extraction ``spec:supply_pd`` gives at most 46.1 nA.
   * - C2
     - A current of +20 uA into ``in`` raises X, which turns M1 down and M3 up, and ``out`` then sinks 20 uA from its load. The comparator as first planned mirrored its threshold through an NMOS sink at ``in`` and woke on current into the pin, so the joined blocks never wake. Each block passed its own rows, because no bench fixed the sign of the output current or joined the two blocks.
     - high
     - The pin tables state the current direction at every signal pin (the architecture, Current amplifier and Current comparator). The amplifier's gain is the real part of the current into ``out`` over the current into ``in``, so an inverted output fails ``spec:gain``. The comparator mirrors its threshold through an NMOS mirror and then a PMOS mirror, sources it into its input node and trips on current drawn out of ``in``. In the second round a threshold mirror of this kind delivered 9.5 to 10.3 uA into a node held at 0.57 to 0.97 V over the corners. The receiver rows judge both extracted blocks together, with the amplifier's ``out`` joined to the comparator's ``in`` (the architecture, Receiver front end).
     - ``spec:gain`` of the amplifier. The comparator sources its threshold through the NMOS and PMOS mirrors and its ``trip`` bench trips on current drawn out of ``in`` (10.12 to 10.20 uA at the three corners after extraction). The ``receiver`` bench joins the amplifier's ``out`` to the comparator's ``in``: with 20 uA into the amplifier's ``in`` ``wake`` ends at 1.80 V and with 5 uA at most 10 uV, and the threshold lies at 9.59 to 11.92 uA at the three corners (``signoff run signoff/receiver.toml`` on commit ``aa9192b``, ``spec:wake_high``, ``spec:wake_low`` and ``spec:wake_threshold``). An inverted sign at either block would leave ``wake`` low and fail ``spec:wake_high``.
   * - C3
     - The level of ``wake`` is not defined in power-down or during start-up, and a comparator that parks it high meets every row while it wakes the sleeping receiver. On release the two output devices of the amplifier start through different chains and carry about 60 uA each when on, and a transient imbalance above the 10 uA threshold can make the comparator (4 to 14 ns) pulse ``wake`` with no signal. The start-up time of the comparator has no bound, and the ``trip`` and ``delay`` benches only exercise a comparator that is already on.
     - medium
     - ``wake`` is held low while ``pd`` is high and for a blanking time after the release, which a current derived from ``iref`` sets by charging a MOS capacitor. The blanking time must exceed the start-up time of the amplifier at every corner (the architecture, Current comparator). In the second round 1 uA into a 10 by 10 um ``nfet_01v8`` capacitor gave 427, 526 and 382 ns at tt, ss and ff, longest where the amplifier starts slowest.
     - The comparator holds ``wake`` low in power-down (``wake_pd`` of its ``supply`` bench) and for 812 to 858 ns after the release at the three corners after extraction, and from the rise of ``pd`` it stays under 24 mV (the project's rows ``blanking_time`` and ``wake_power_down``; the Current comparator document, Blanking), and 783 to 873 ns at its crossings. The rule itself is judged on both extracted blocks by the ``receiver`` bench: ``spec:false_wake`` and ``spec:false_wake_small_input`` count no rise of ``wake`` above 0.9 V over three cycles of ``pd`` with no input and with 5 uA held on, at the three corners (``signoff run signoff/receiver.toml`` on commit ``aa9192b``) and at the 45 crossings of ``make crossings BLOCK=receiver``. The fault ``blanking_removed``, which takes the blanking out of the comparator, gives 3 false wakes in each of the two runs at every corner and is caught.
   * - R10
     - The first answer to C1 was a transmission gate of ``nfet_01v8`` and ``pfet_01v8``. With X at 0.9 V both devices are near threshold at ss and -40 C. In the second round the gate gave 678, 2100 and 332 Ohm per 10 um at tt, ss and ff (L = 0.15 um), with the PMOS adding almost nothing, and at the crossings 6.6 kOhm with ``vcm`` at 0.95 V and 15.5 kOhm at a 1.71 V supply. Against the 444 Ohm that the core's 556 Ohm at ss leaves within the 1 kOhm row, the input resistance reached 1.9 to 3.8 kOhm at the crossings. A PMOS as wide as the NMOS leaks 40 nA per 10 um at ff and 85 C with ``in`` at 1.8 V, about 190 nA in all, which fails ``spec:supply_pd``. The plan's reason for avoiding LVT devices held only for the LVT PMOS.
     - high
     - The input switch is one ``nfet_01v8_lvt`` pass device with its body on ``vss``, sized with the core (the architecture, Power-down and start-up, and Sizing). At L = 0.5 um the second round gave 724 Ohm, 1.45 kOhm and 2.9 kOhm per 10 um in the three cases where the gate was weakest, and the device leaks about 0.3 nA per 10 um when off at ff and 85 C. A trial on the unsized schematic with a 66 um switch gave 700, 672 and 732 Ohm at tt, ss and ff and 896 Ohm at ss, -40 C and 1.71 V, but 1182 Ohm with ``vcm`` also at 0.95 V, where the core alone gave 802 Ohm. The core's target input resistance must therefore leave room for the switch at the low supply. Shorter switches are worse there (5.7 kOhm per 10 um at L = 0.15 um), because the LVT threshold rises at short L.
     - ``make sizing`` keeps the core at a target of 600 Ohm and picks the switch that holds the whole input at 875 Ohm at every corner and low-supply case, now with ``vcm`` at 0.95 V as well (see R14): 120 um at l = 0.35 um (the Amplifier sizing document, Input switch). After extraction ``spec:input_resistance`` gives 677 to 726 Ohm, ``spec:input_resistance_low_supply`` 788 to 950 Ohm and ``spec:supply_pd`` at most 46.1 nA. The crossings are listed in the Blocks at their crossings document, Amplifier.
   * - R11
     - The receiver bench as first planned shared one 10 uA ``iref`` source between M12 and the comparator's reference diode. Sized alike, each takes about 5 uA, so the amplifier's branches run at about 30 uA and the blanking and hysteresis currents halve. In power-down the amplifier's ``iref`` shunt also grounds the comparator's reference. The joined run would then judge a bias at which neither block is signed off.
     - low
     - Each block's ``iref`` and the comparator's ``ith`` get a 10 uA source of their own with 1 pF on the pin, as in the benches of each block (the architecture, Receiver front end).
     - The ``receiver`` bench gives the amplifier's ``iref``, the comparator's ``iref`` and its ``ith`` a 10 uA source each with 1 pF on the pin, which ``tests/test_receiver.py`` reads from the deck; its rows are met by ``signoff run signoff/receiver.toml`` on commit ``aa9192b``.

   * - R12
     - With no input the extracted amplifier, trimmed at tt, gave +0.47 uA at tt, +6.4 uA at ss and -40 C and -8.7 uA at ff and 85 C. The comparator adds this current to the signal, and the wake decision has 5 uA of room, so at ss and -40 C a +5 uA input lies near the 10 uA trip while every block row passes. M5 and M6 run in weak inversion at unequal drain voltages, and their drain-induced barrier lowering changes with the corner.
     - high
     - The locked row ``offset_corners`` holds the output current within 2.5 uA at every corner after extraction, and the output mirrors are cascoded (see R16 and R17).
     - ``spec:offset_corners`` of ``signoff run signoff/amplifier.toml``, met after extraction with -0.99 to +0.04 uA over the three corners, the worst at ff_hot.
   * - R13
     - A comparator input held only at an inverter's threshold moves by more than 100 mV over the corners. The amplifier's output current changes by about 60 uA/V with the voltage at ``out``, so the trip moves by about 1 uA for every 16 mV.
     - high
     - The comparator holds its input at ``vcm`` by local feedback and has a ``vcm`` pin, and its ``trip`` bench prints ``vin_trip``, the input minus ``vcm`` at the rising trip.
     - ``spec:input_at_trip`` of ``signoff run signoff/comparator.toml``, met after extraction with -2.0 to +2.4 mV at the three corners, and within 4.7 mV of ``vcm`` at every crossing (``make crossings BLOCK=comparator`` on commit ``040e893``, the Blocks at their crossings document, Comparator).
   * - R14
     - An input resistance of 1182 Ohm at ss, -40 C, 1.71 V and 0.95 V on ``vcm`` (R10) dropped out of the open-item list, and the extracted block gave 1161 Ohm there and 1108 Ohm at ss and 85 C while no row judged the case.
     - high
     - The case is the locked row ``input_resistance_low_supply``. The benches take ``vcm`` from ``vcm_level`` (see R18), and the sizing's switch step evaluates the whole input at 1.71 V with 0.95 V on ``vcm`` at tt, ss and ff at -40 and 85 C. It now chooses a 120 um switch at l = 0.35 um in place of 60 um at l = 0.5 um (853 Ohm on the schematic at ss_cold, the Amplifier sizing document, Input switch and Results).
     - ``spec:input_resistance_low_supply`` of ``signoff run signoff/amplifier.toml`` meets the row after extraction with 788 to 950 Ohm, the worst at ss_cold. ``make crossings BLOCK=amplifier`` on commit ``5dc0973`` gives at most 980.61 Ohm at 1.71 V with 0.95 V on ``vcm``, at ss and -40 C with the wire resistance scaled to the kit's maximum (the Blocks at their crossings document, Amplifier).
   * - R15
     - With every block row at its limit the receiver's threshold can lie anywhere from 5.05 to 16.0 uA. At ff and 85 C a gain of 1.04, a trip of 9.96 uA and 2.5 uA of output current in the adverse sense give (9.96 - 2.5)/1.04 = 7.17 uA, below the 7.5 uA of ``wake_threshold``.
     - high
     - The sizing of both blocks aims inside their rows: output current at most 1.0 uA, trip within 10 plus or minus 0.4 uA, input at the trip within 5 mV of ``vcm`` and gain within 5 %, which add to 2.2 uA. The locked rows are unchanged.
     - ``spec:wake_threshold``, met: 10.51, 9.59 and 11.92 uA at tt, ss_cold and ff_hot (``signoff run signoff/receiver.toml`` on commit ``aa9192b``), and 9.28 uA (ss_cold, 1.71 V, 0.95 V) to 12.31 uA (ff_hot, 1.89 V, 0.85 V) at the 45 crossings. By hand from the blocks' own sign-offs, the comparator's trip less the amplifier's output current with no input, over its gain, gives (10.123 - 0.771)/1.001 = 9.34 uA at ss_cold and (10.203 + 1.192)/0.960 = 11.87 uA at ff_hot (``signoff run`` of both blocks on commit ``f1347a2``), within 0.25 uA of the bench; the rest is the ramp's 1 uA/us over the comparator's delay, and the receiver's extraction without wire resistance. Over 40 mismatch samples of both blocks at tt the threshold has a standard deviation of 2.48 uA and 12 samples lie outside the row (6.79 to 16.59 uA), as the amplifier's offset mismatch passes into it one for one; no locked row draws the receiver over mismatch, and the case is listed as ``truma:miss:receiver_threshold_mismatch``. The comparator meets its shares after extraction: a rising trip of 10.12 to 10.20 uA and an input within 2.4 mV of ``vcm`` at the trip at the three corners (``signoff run signoff/comparator.toml`` on commit ``af861e5``), and 10.05 to 10.28 uA and within 4.7 mV at its crossings.
   * - R16
     - M6 sees ``vdd`` minus ``vcm`` and M8 sees ``vcm``, so the output current follows the supply and ``vcm`` at about 60 uA/V. With no input the extracted block gave +5.8 uA at tt with 1.71 V and 0.95 V on ``vcm``, -6.1 uA at tt with 1.89 V and 0.85 V, and +9.4 uA at ss and -40 C and -15.7 uA at ff and 85 C at those crossings. At 1.71 V the receiver would trip near 3 uA and wake on the +5 uA case.
     - high
     - The output mirrors carry cascodes on M6 and M8 with an output conductance of at most 3.5 uA/V. The plan's wide-swing mirror needs VSG5 to hold 0.2 V for M5 and the saturation of a cascode on it, and VSG5 is 0.23 V at ff_hot, so only the outputs are cascoded. A replica diode of each cascode stands on the diode node of its mirror and sets the cascode gate, so M6 runs at the drain voltage of M5 and M8 at that of M7 (the Amplifier sizing document, Output current). The ``offset`` bench returns RL to ``vcm_level``, ``make crossings`` runs it, and two locked rows keep the crossing cases.
     - ``spec:offset_low_supply`` (-0.71 to +0.46 uA) and ``spec:offset_high_supply`` (-1.15 to -0.11 uA) of ``signoff run signoff/amplifier.toml``, met after extraction. ``spec:output_resistance`` gives 375 to 491 kOhm, an output conductance of 2.0 to 2.7 uA/V. RL returns to ``vcm_level`` in every bench, which ``tests/test_vcm_level.py`` checks.
   * - R17
     - Doubling the length of M5 and M6 gave +2.8 and -3.5 uA at the corners with 81 to 98 MHz. The drift falls to about 0.4 of itself for each doubling, so 2.5 uA needs about 2.6 times the first length, where the G5 pole alone takes the bandwidth to about 65 MHz. A larger branch current scales the drift with it and takes the supply at ff to about 256 uA, and narrower mirrors raise VSG5 about 40 mV into M1's margin at ss and -40 C.
     - medium
     - Longer mirrors are dropped as a remedy, and the cascode of R16 is the chosen design. The doubled length, the doubled length on half the fingers and the trim by finger count are run by ``make sizing`` and recorded with the cascoded mirrors in the Amplifier sizing document, Output current.
     - ``spec:bandwidth`` (102.5 to 122.5 MHz) and ``spec:offset_corners`` together, both met after extraction.
   * - R18
     - ``input_resistance_low_supply`` sets ``vcm_level``, but an ``ac`` deck that gives ``vcm`` a fixed 0.9 V source never reads it. The row then runs at 1.71 V with 0.9 V on ``vcm`` (896 Ohm on the schematic against 1182 Ohm at 0.95 V), and the miss becomes a silent pass.
     - medium
     - Every bench drives ``vcm`` and the return of RL from ``{vcm_level}`` with a deck default of ``.param vcm_level=0.9``.
     - ``tests/test_vcm_level.py`` reads every bench for the parameter, and runs the deck that ``signoff sim signoff/amplifier.toml ac --at vdd=1.71 --at vcm_level=0.95`` writes to its operating point, where it finds ``vcm`` and the rail of RL at 0.95 V and ``vdd`` at 1.71 V.
   * - R19
     - The gate band of the ``startup`` bench is 0.02 over the largest gm/ID of M6 and M8 over the corners. At tt that band stands for a smaller drain-current band of each device, so a cross-check against a 2 % drain band compares unlike bands, and a correct bench can fail a 10 % agreement.
     - low
     - Each drain current is judged at the band that the gate band implies for it at tt, 0.02 times its own gm/ID at tt over the largest gm/ID, and the two times must agree within 10 %.
     - ``tests/test_startup_comparison.py`` runs the no-input transient of the ``startup`` bench once on the schematic at tt. The gate band is 0.942 mV (gm/ID of 21.24 /V), which stands for 1.40 % of the current of M6 and 1.68 % of M8, and the gate time, which now also holds the cascode gates within 17.7 mV, is 229.7 ns against 233.7 ns for the drain currents.
   * - R20
     - The ``startup`` bench at ss, -40 C and 1.71 V gave 518 ns with ``vcm`` at 0.85 V and 594 ns at 0.95 V, both in the run that steps -20 uA on at the release, while the three locked corners at 1.8 V give at most 472 ns and the crossings did not run the bench.
     - high
     - The locked row ``startup_low_supply`` (at most 500 ns at 1.71 V with ``vcm`` at 0.85 and 0.95 V), the ``startup`` bench in the crossings, and a sizing aim of 375 ns at ss and -40 C. ``make sizing`` shortens M7, M8 and M6C to l = 0.5 um and gives MCP and MCN 4 fingers (the Amplifier sizing document, Bandwidth and start-up).
     - Met. ``spec:startup`` gives at most 341.84 ns, at ss_cold, and ``spec:startup_low_supply`` 430.87 ns at ss_cold with 0.95 V on ``vcm`` and 384.94 ns with 0.85 V. The crossings meet both rows at all 81 cases, at most 432.57 ns at ss_cold with low wiring R, 1.71 V and 0.95 V (the Blocks at their crossings document, Amplifier).
   * - R21
     - The crossings gave 99.8 MHz at ff, 85 C, 1.71 V and 0.85 V on ``vcm``, and 95.8 MHz at ss, 85 C, 1.71 V and 0.95 V, while the locked corners keep 102.7 MHz.
     - high
     - The locked row ``bandwidth_low_supply`` (at least 100 MHz at 1.71 V with ``vcm`` at 0.85 and 0.95 V), and a sizing aim of 110 MHz at the three corners after extraction, taken as 138.5 MHz on the schematic.
     - Met, with the aim missed. ``spec:bandwidth`` gives at least 107.72 MHz, at ff_hot, and ``spec:bandwidth_low_supply`` 104.15 MHz at ff_hot with 0.85 V on ``vcm``. The crossings meet both rows at all 81 cases, least 100.34 MHz at ff_hot with high wiring R, 1.71 V and 0.85 V. Extraction took 24 % of the kept attempt's 141.74 MHz at ff_hot on the schematic (run ``speed03_ff_hot``), against the 20.6 % that set the aim, so 110 MHz is not reached. Of that loss about 10 % is wire resistance: the sign-off's ``ac`` deck at ff_hot, run again with every wire resistor of the extracted netlist times 0.01, gave 118.66 MHz, and with only those of H 112.98 MHz, of ``vdd`` 110.20, of X 109.72 and of ``vss`` 109.67 MHz. H reaches the sources of M5 and M6 along a 0.32 um met1 rail 130 um long.
   * - R22
     - With +5 uA held into ``in`` from the release, the extracted block at ss, -40 C, 1.71 V and 0.85 V on ``vcm`` gave 18.5 uA into ``out``, above 10 uA from 180 to 289 ns after the release, and on the schematic at ss, -40 C and 1.8 V the peak was 29.6 uA with no input. A +5 uA input that must not wake would wake the receiver at every release.
     - high
     - The ``startup`` bench prints ``peak_5u`` and ``t_quiet``; the comparator's blanking lasts at least 650 ns and 1.3 times ``t_quiet`` at every corner and crossing and at most 2 us; the locked receiver row ``false_wake_small_input`` counts wakes with +5 uA held on while ``pd`` cycles.
     - Met: ``spec:false_wake_small_input`` counts no false wake with 5 uA held on at the three corners (``signoff run signoff/receiver.toml`` on commit ``aa9192b``) and at the 45 crossings of ``make crossings BLOCK=receiver`` on commit ``aa9192b``, and the fault ``blanking_removed`` gives 3 there at every corner. The comparator blanks for 812 to 858 ns at the three corners after extraction (the Current comparator document, Blanking) and for 785 to 876 ns at its crossings (``make crossings BLOCK=comparator`` on commit ``040e893``), above 650 ns and 1.3 times the quiet time. The resized amplifier gives ``peak_5u`` 10.41 uA and ``t_quiet`` 188.1 ns at ss_cold in the sign-off, under 5.2 uA and 0 ns at tt and ff_hot, and in the crossings at most 11.15 uA (ss_cold with high wiring R, 1.89 V, 0.95 V) and at most 199.42 ns (ss_cold with high wiring R, 1.71 V, 0.9 V), so the output still passes 10 uA at ss and -40 C and 650 ns governs the blanking.
   * - R23
     - The extracted amplifier holds about 23,000 wire resistors (23,135 in the sign-off's extraction), and its 3 us start-up transient took about 148 s with ngspice's default solver, so the receiver's transients would not fit in CI.
     - high
     - Every configuration that simulates sets ``options = "klu"`` under ``[spice]``: ``signoff/amplifier.toml``, ``signoff/primitives.toml`` and the configurations that ``make crossings`` writes.
     - The ``startup`` deck of the sign-off at ss_cold, its three 3 us transients run alone on one core outside ``signoff``, took 436 s with the default solver and 67 s with KLU, and both gave ``t_settle`` of 379.499, 412.452 and 474.126 ns. The amplifier's sign-off of the same design spent 2010 s on its rows on three cores with the default solver and 726 s on two cores with KLU; every figure agreed within 0.16 % but ``idd_pd`` at ss_cold with ``in`` at 0 V, a current of about 0.1 nA (0.111 against 0.091 nA). On one extracted netlist the two solvers give the same ``f3db`` to six digits; the 0.16 % comes from two extractions of the same layout.
   * - R24
     - With ``iref`` at 8 uA the bandwidth was 92.1 MHz at ff and 85 C and 92.8 MHz at ss, -40 C, 1.71 V and 0.95 V, and ``input_resistance_low_supply`` 1023 Ohm. With 12 uA ``supply_on`` was 267 uA at ff and 85 C.
     - medium
     - None as a row, since the specification fixes ``iref`` at 10 uA. Every bench takes ``iref`` from ``.param iref_level=10u``, and ``make reference`` runs the binding rows of the ``ac``, ``supply``, ``offset`` and ``startup`` benches with 8 to 12 uA at the three corners, each row at its own supply and ``vcm``.
     - ``make reference`` on commit ``caf130c`` (the Amplifier sizing document, Reference current): every binding row holds from 10 to 11 uA. At 9 uA ``bandwidth_low_supply`` falls to 99.558 MHz at ff_hot with 1.71 V and 0.85 V; at 8 uA ``bandwidth`` gives 97.53 MHz at ff_hot and ``input_resistance_low_supply`` 1034.8 Ohm at ss_cold; at 12 uA ``supply_on`` gives 263.31 uA at ff_hot. The datasheet of ``truma_amplifier`` quotes the range and its table (Reference current).
   * - R25
     - H, G5 and ``pcascode`` float as one node in power-down and sat at 0.77 V after a cycle against 1.74 V in operation. A release after 2 us of power-down gave a spike of -97 uA at ss and -40 C and -243 uA at ff and 85 C for about 2 ns, and entering power-down +17 to +40 uA for about 5 ns.
     - low
     - None in the amplifier: the spikes run into the comparator's input while ``wake`` is held low by ``pd`` and by the blanking.
     - Met: ``spec:false_wake`` and ``spec:false_wake_small_input`` count no rise of ``wake`` above 0.9 V over the three cycles of ``pd``, whose releases and entries carry these spikes into the comparator's ``in``, at the three corners (``signoff run signoff/receiver.toml`` on commit ``aa9192b``) and at the 45 crossings.
   * - R26
     - With ``pd`` high nothing holds ``in``, about 0.1 pF, and an ideal 5 uA source held on through power-down charges it past 1.8 V in about 35 ns and on toward the junction breakdown of the models; each release would then dump 0.3 to 1.1 pC into X.
     - high
     - The fourth ``startup`` run feeds ``in`` from a bench PMOS mirror (two ``pfet_01v8`` of w = 2 um, l = 2 um) that stops at ``vdd``, held through power-down and the release; the receiver bench will do the same.
     - Met on the amplifier's bench: the fourth run of ``designs/amplifier/benches/startup.sp`` prints ``iin_5u``, the held current as its mean over the last 200 ns, 4.960 to 4.973 uA at the nine cases of the sign-off. ``tests/test_hold_comparison.py`` reads ``t_quiet`` of one waveform (8 uA held, ss_cold, 1.71 V, 0.85 V, schematic) with ``measure.py`` and with ngspice's ``meas``: 175.0 ns against 176.4 ns, within the 2 ns step. The ``receiver`` bench feeds ``in`` from the same mirror.
   * - R27
     - The current of MT7, which alone pulls ``pcascode`` down by about 1.45 V on release, is 3.09 uA at ss, -40 C and 1.8 V and 2.39 uA at 1.71 V with 0.95 V on ``vcm``, and the start-up went from 472 to 594 ns; an aim of 400 ns at the corners gives about 503 ns at the row's case.
     - high
     - An aim of 375 ns at ss and -40 C after extraction, 342 ns on the schematic, reached by fewer fingers on MCP and MCN rather than by a release pull-down.
     - Met. The kept attempt gives 311 ns at ss_cold on the schematic (run ``speed03_startup_ss_cold``); after extraction ``spec:startup`` gives 341.84 ns and ``spec:startup_low_supply`` 430.87 ns, 1.26 times as long.
   * - R28
     - At 1.71 V with 0.95 V on ``vcm``, VSD9 and VGS2 share 0.76 V; M9 keeps -47 mV at ss and 85 C, and no width of M9 gives it 50 mV.
     - medium
     - The 50 mV rule holds at the three corners. At 1.71 V the sizing report gives the margins and branch currents with 0.85 and 0.95 V on ``vcm``, and the locked rows at 1.71 V judge the case.
     - Met. The sizing's margins hold 50 mV at the three corners (least 64 mV, the Amplifier sizing document, Results). At 1.71 V the report gives M9 at -43 mV at ss_cold with 0.95 V (run ``final_ss_cold_1v71_0v95``), -28 mV at tt and -7 mV at ff_hot, M1 at 13 mV at ss_cold with 0.95 V and M11 at 45 mV at ss_cold with 0.85 V; every other device keeps 50 mV. The four rows at 1.71 V are met after extraction: ``input_resistance_low_supply`` 961.21 Ohm, ``offset_low_supply`` 1.02 uA, ``bandwidth_low_supply`` 104.15 MHz and ``startup_low_supply`` 430.87 ns, so ``truma:miss:core_margin_low_supply`` is dropped.
   * - R29
     - The receiver's runs add up to about 71 us of transient a corner, about 10 minutes a corner at the KLU rate of 8.7 s a simulated us on the extracted amplifier, beside about 12 minutes of amplifier rows.
     - medium
     - ``signoff/receiver.toml`` extracts wire capacitance only, the receiver's runs are split into several benches, and one corner is timed before the split is fixed.
     - Met, with one bench: the six locked figures are all ``receiver.*``, so they come from one bench named ``receiver``, and its six runs (76 us of transient a corner) run in one deck. With wire capacitance alone ``signoff run signoff/receiver.toml`` on commit ``aa9192b`` took 164 s of ``spec`` and 152 s of faults on three jobs beside the crossings, and a run pinned to two cores beside other runs, with the bench's earlier ``wake_high`` run 0.5 us shorter, 218 s and 262 s; each corner's run takes about 100 s, against the 10 minutes that the plan estimated with wire resistance. The same bench with wire resistance as well (``make receiver_rc``, whose configuration was run by hand on commit ``742ccf1``) took about 16 minutes a corner on one job and gave thresholds of 10.55, 9.58 and 12.04 uA at tt, ss_cold and ff_hot against 10.51, 9.59 and 11.92 uA with capacitance alone, and 12.41 uA against 12.31 uA at ff_hot with 1.89 V and 0.85 V on ``vcm``, the threshold's worst crossing; every receiver row holds in those four runs.
   * - R30
     - A blanking of 1.5 us meets a ceiling of 2 us, yet ``wake_high`` and ``wake_low`` step their input on 0.5 us inside it.
     - low
     - The blanking ends by 0.9 us at the three corners and by 2 us at the crossings, and ``wake_high`` runs to at least 2.2 us after the release.
     - The comparator ends its blanking by 858 ns at the three corners after extraction (the project's row ``blanking_time``, and the Current comparator document, Blanking) and by 876 ns at its crossings (the Blocks at their crossings document, Comparator, on commit ``040e893``). ``spec:wake_high`` steps 20 uA on 1 us after the release and reads ``wake`` 2.5 us after the release: 1.80 V at the three corners (``signoff run signoff/receiver.toml`` on commit ``aa9192b``) and at least 1.71 V, the supply, at the 45 crossings.
   * - R31
     - In power-down the shunts on ``iref``, and on the comparator's ``iref`` and ``ith``, returned a driven reference's 10 uA to ``vss``.
     - high
     - Series switches open the pins, and the shunts hold the inner nodes.
     - ``spec:supply_pd`` counts the ``iref`` pin.
   * - R32
     - ``pd`` low while ``vdd`` ramps, or a ``pd`` pulse of a few nanoseconds, lets ``wake`` rise with no input.
     - medium
     - ``pd`` is held high through the ramp and for at least 2 us.
     - The ``false_wake`` runs, 2 us high.

Some faults were looked for and not found. The supply current when on (about 152 uA at ff and 85 C), start-up at ss and -40 C with 1 pF on ``iref`` (150 to 300 ns by hand), the bandwidth before the output mirrors were enlarged, and the gain spread over mismatch (about 6 % at the extreme over 40 samples) all stayed within their budgets. The CI time is measured. ``.ci/run`` on a clean clone of commit 0d685b7 took 19 minutes 42 seconds on two cores, with the build, the tests, the guard-ring check, the primitive grid and the amplifier with its rows at the low and high supply. The amplifier's own sign-off spent 892 s on its benches after extraction and 44 s on its faults, against the 25 minutes that the architecture's split gives the amplifier with its faults.

In the second round the current-direction convention, the blanking time against the start-up row and the reading of the one-sided receiver limits were also checked, and none of them was found to fail.

Power-down switches removed
---------------------------

Each power-down switch of the amplifier was removed in turn and ``idd_pd`` taken at ff_hot, the worst of ``in`` at 0, 0.9 and 1.8 V, by ``make removal`` outside CI, on the schematic of commit ``3e988e8``. The ``iref`` pin is fed by the ``supply`` bench's PMOS mirror, which goes on driving it in power-down, and its current counts in ``idd_pd``. A parallel switch was left open, and the series foot switch and reference switch were shorted. The header is the fault ``pd_switch_removed``.

.. list-table::
   :header-rows: 1

   * - Removed
     - idd_pd (nA)
   * - nothing
     - 45.9
   * - nothing, ``in`` left open
     - 38.4
   * - foot switch of M3
     - 656
   * - G5 gate, NMOS half
     - 45.9
   * - G5 gate, PMOS half
     - 45.9
   * - G7 switch
     - 45.8
   * - G1 switch
     - 45.9
   * - G3 switch
     - 45.9
   * - X clamp
     - 41.3
   * - PMOS cascode gate, NMOS half
     - 45.9
   * - PMOS cascode gate, PMOS half
     - 45.9
   * - NMOS cascode gate switch
     - 45.9
   * - reference switch
     - 10100
   * - reference NMOS gate shunt
     - 46.0
   * - reference PMOS gate pull-up
     - 45.9

Only the foot switch and the reference switch carry the row at ff_hot on their own. The others park nodes that the remaining switches and the devices' own leakage already hold near their parked level, so removing one of them does not change the DC current at ff_hot. Without the shunt the reference node sits at 39 mV at ff_hot, held there by the leakage into M12 alone, so the shunt keeps the gates of M11 to M13 from floating rather than carrying current. The study did not cover the other corners or transients.
