.. the prose is written by hand; the lines between each pair of "generated" comments are written by
   make characterise (designs/comparator/characterise.py) from its ngspice runs

Current comparator
==================

``truma_comparator`` makes the wake decision of the receiver. It compares the current that the amplifier sinks from ``in`` with the threshold current into ``ith``, holds ``in`` at ``vcm`` while it does so, and drives ``wake`` high when the drawn current exceeds the threshold. ``wake`` is held low in power-down and for a blanking time after ``pd`` falls. The block is described in ``designs/comparator/comparator.py``, which builds its subcircuit from the library's primitives (``Mirror``, ``UnitArray`` and ``UnitTransistor``), and it is sized by hand. Its layout is drawn from the same description.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply, ground and substrate
   * - ``iref``
     - input
     - bias reference, 10 uA into the pin, open in power-down
   * - ``vcm``
     - input
     - 0.9 V reference for the input node, shared with the amplifier; it carries only leakage
   * - ``ith``
     - input
     - threshold current, 10 uA into the pin, open in power-down
   * - ``in``
     - input
     - signal current, positive out of the pin, from the amplifier's ``out``
   * - ``pd``
     - input
     - power-down, active high
   * - ``wake``
     - output
     - high while the current drawn from ``in`` exceeds the threshold, 20 fF load in the testbenches

Design
------

The threshold current enters through the threshold switch MTS and is mirrored twice, through an NMOS mirror (MN1, MN2) and a PMOS mirror (MP1, MP2), and sourced into the input node ``x``. The bias current enters through the reference switch MRS into the diode MR of the bias array, whose units set every other current. A sink MB1 of 12 uA from the bias array also draws from ``x``, and the input switch MS joins ``x`` to ``in``. The common-gate transistor MCG, an LVT NMOS in an isolated p-well with its body on ``vcm``, which ``x`` follows within a few millivolts, supplies the rest. By Kirchhoff's current law its current is 12 uA less the threshold plus the drawn current, so it carries 2 uA with nothing drawn, and exactly the 12 uA of MB1 when the drawn current equals the threshold.

A loop amplifier holds ``in`` at ``vcm`` by driving the gate ``cg`` of MCG. It is an LVT NMOS pair (MA1 on ``vcm``, MA2 on ``in``) with a PMOS mirror load (ML1, ML2) and a tail of 2 uA. The pair's drains are cascoded by MA1C and MA2C, whose gates both sit on the diode node ``a``, so that both drains stay at one voltage while ``cg`` moves with the current; in a trial without them the drain-induced shift of the pair's threshold left ``in`` 7 mV below ``vcm`` at the trip at ss and -40 C. The pair senses ``in`` rather than ``x``, so the drop across the switch does not move the input. MC, an NMOS capacitor on ``cg``, sets the loop's bandwidth. A header MHL cuts the load in power-down.

The current of MCG is sensed at its drain ``dn`` by the PMOS pair MD1 and MD2 and compared with a second sink MB2 of 12 uA at node ``dc``. A diode at ``dn`` would take a threshold voltage of headroom from MCG, up to 0.8 V for a standard PMOS at ss and -40 C, and at 1.71 V with ``vcm`` at 0.95 V none would be left. Instead the follower MFO places the gate ``gd`` of both sense transistors one NMOS gate-source voltage below ``dn``, so MD1 runs with a drain-source voltage of a few hundred millivolts, and MD1 and MD2 can be long, strongly inverted devices that match well. MCD on ``dn`` compensates this local loop. The detector, an LVT NMOS pair (ME1 on ``dn``, ME2 on ``dc``) with an LVT PMOS mirror load, judges the decision where ``dc`` crosses ``dn``. At that point MD1 and MD2 see the same gate, source and drain voltages, so their currents are equal whatever their region, and the trip is the current at which MCG carries what MB2 sinks. The rising trip is therefore the threshold plus the difference between MB2 and MB1, both units of one array.

The detector's output ``dd`` falls as the drawn current passes the threshold, but only as far as the detector's tail, which sits near 1 V at ff and 85 C. A PMOS stage MI1P against a 2 uA sink MI1N turns this into a full swing at ``d0``, an inverter gives ``d1``, and ``wake`` is the NOR of ``d1``, the blanking signal and ``pd``. ``pd`` is an input of the NOR itself because entering power-down parks ``d0`` high, and so ``d1`` low, within a nanosecond, while ``blank`` rises only once the ramp is recharged. Without it a first run of the receiver's cycles of ``pd`` saw ``wake`` pass 1.6 V for about 3 ns at every entry into power-down, which the comparator's own benches did not see, as the ``supply`` bench is an operating point and the ``blanking`` bench entered power-down with ``wake`` already high; the ``blanking`` bench now takes ``wake_down`` from the rise of ``pd``.

Once tripped, ``d1`` turns on MH2, which sources a tenth of the threshold (about 1 uA, from MH1 on the gate of the PMOS threshold mirror) into ``dc``. ``dc`` then stays above ``dn`` until the sensed current has fallen by that much below MB2, which gives the hysteresis. Injected at ``x``, the same step would kick the input loop at the trip.

The blanking node ``ramp`` is held at ``vdd`` by MK2 in power-down. From the release a 1 uA unit MK1 discharges the NMOS capacitor MK3 (five fingers of 3.8/4 um) on it, which stays in inversion over the ramp, and two inverters of long channel turn the ramp into ``blank``, high until the ramp passes the first inverter's threshold. ``pd`` must be held high for at least 2 us, as in the receiver's ``false_wake`` runs, the longest power-down that the project's runs hold. Power-down parks ``d0`` high, the tripped state of the decision chain, so only ``blank`` and ``pd`` hold ``wake`` low. After a shorter pulse the ramp is only partly recharged, and ``blank`` can end before ``d1`` recovers and pulse ``wake`` high.

Power-down
----------

``pd`` high turns off every branch and parks every inner node at a rail or at ``vcm``, so that no junction is forward-biased and no gate floats.

At the release the charge that a source left on its pin in power-down flows into the diode behind the pin, so the bias comes up sooner than through the 10 uA alone, and the blanking is shorter. The benches put 1 pF on each pin, charged to ``vdd`` in power-down, and MK3 is sized for the blanking with that charge. On the schematic at tt (the ``blanking`` bench on commit ``3e988e8``, with both pin capacitors changed) the blanking is 773, 687 and 499 ns with 0.1, 1 and 3 pF on each pin, and the reference node stands at 0.26, 0.58 and 0.59 V 5 ns after the release against 0.82 V at its operating point. A reference whose pins carry more than the benches' 1 pF therefore needs a longer blanking than the ``blanking_time`` row judges.

.. list-table::
   :header-rows: 1

   * - Node
     - Held at
     - By
   * - ``iref``, ``ith``
     - open
     - MRS, MTS off, so sources that go on driving the pins carry no current and the pins rise to their compliance
   * - ``reference``, ``threshold``
     - ``vss``
     - MSR, MST (every mirror and unit is off)
   * - ``x``
     - ``vcm``
     - MX, with the switch MS off, so the amplifier's output sees no junction
   * - ``cg``
     - ``vss``
     - MPG, with the load's header MHL off
   * - ``tp``, ``dn``, ``gd``
     - ``vdd``
     - MPT, MPS, MPM
   * - ``dc``, ``d0``, ``dd``
     - ``vdd``
     - MPD, MPO, MPE; with ``dc`` at ``vdd`` MD2 has no drain-source voltage to leak across
   * - ``ramp``
     - ``vdd``
     - MK2, so ``blank`` is high; ``pd`` itself holds ``wake`` low through the NOR

Logic transistors whose PMOS is off in power-down have channels of 0.5 um, because at 0.15 um the NOR, the inverters and the header leaked about 190 nA together at ff and 85 C.

Layout
------

``designs/comparator/layout.py`` draws ``truma_comparator`` from the same description, each group's primitive in its own guard ring, stacked from the top down: the input switch and its clamp, the common gate in its isolated well, the threshold mirrors, the loop amplifier, the sense pair with the follower, the reference array, and then the detector, the output stages and the blanking timer, so that the matched groups sit away from the logic that switches. Every pin runs in met2 to a met3 trunk of its net in a channel beside the stack, and each port's trunk rises to a labelled met3 pin at the top edge. The cell is drawn with the channel on the right and turned over, so that the channel lies on the left and ``in`` takes the outermost trunk: with the comparator to the right of the amplifier, ``in`` faces the amplifier's ``out``. The cell is 182.8 by 421.7 um (77,077 um2 in the sign-off on commit ``3e988e8``). The LEF is committed as ``lef/truma_comparator.lef``.

The reference array has three rows of 17 fingers of 1/8 um. Its dummies' gate straps are metal1 8.55 um wide, which must keep 0.28 um from the ring (m1.3b); the array primitive now grows its ring where such metal comes nearer, and the comparator's array is a regression cell of the primitive grid.

Results
-------

``signoff run signoff/comparator.toml`` on commit ``3e988e8`` judges every row on the netlist that Magic extracts with wire resistance and capacitance at the three corners, and the table sets those figures beside the same benches on the schematic (``signoff sim --schematic`` on the same commit). ``iref`` and ``ith`` come from PMOS mirrors in the ``supply``, ``blanking`` and ``delay`` benches and from ideal sources in ``trip``. ``delay`` gives the rising edge first and then the falling one. The ``trip`` bench takes steps of at most 200 ns, 0.08 uA of its ramp, so the trips and the hysteresis move in steps of that size. The fault ``hysteresis_removed`` left 0.20 to 0.28 uA of hysteresis after extraction and was caught by ``spec:hysteresis``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, schematic
     - tt, extracted
     - ss_cold, schematic
     - ss_cold, extracted
     - ff_hot, schematic
     - ff_hot, extracted
   * - ``trip_rise``
     - 9 to 11 uA
     - 10.122
     - 10.203
     - 10.122
     - 10.123
     - 10.202
     - 10.203
   * - ``hysteresis``
     - 0.5 to 3 uA
     - 1.082
     - 1.243
     - 1.082
     - 1.243
     - 1.082
     - 1.163
   * - ``input_low``
     - at least 0.5 V
     - 0.8988
     - 0.8975
     - 0.8966
     - 0.8955
     - 0.9010
     - 0.8995
   * - ``input_high``
     - at most 1.3 V
     - 0.9003
     - 0.9011
     - 0.8981
     - 0.8989
     - 0.9026
     - 0.9034
   * - ``delay``
     - at most 100 ns
     - 33.6 and 23.1
     - 64.4 and 53.1
     - 34.7 and 23.1
     - 66.0 and 53.2
     - 34.1 and 23.5
     - 63.7 and 53.0
   * - ``supply_on``
     - at most 50 uA
     - 34.87
     - 35.00
     - 34.76
     - 34.91
     - 35.14
     - 35.26
   * - ``supply_pd``
     - at most 100 nA
     - 0.198
     - 0.198
     - 0.153
     - 0.152
     - 2.768
     - 2.767
   * - ``input_at_trip``
     - -15 to 15 mV
     - -0.73
     - +0.20
     - -2.82
     - -1.96
     - +1.48
     - +2.44
   * - ``blanking_time``
     - 650 to 900 ns
     - 687.5
     - 791.9
     - 707.2
     - 827.9
     - 680.1
     - 772.5
   * - ``wake_power_down``
     - at most 0.18 V
     - 0.0048
     - 0.0186
     - 0.0024
     - 0.0166
     - 0.0012
     - 0.0203

Over the 40 fixed-seed samples at tt the rising trip after extraction gave 9.807 and 10.621 uA for the mean minus and plus 3 sigma (the stretch row ``trip_mismatch``, 9 to 11 uA). The sizing aims inside the rows, a rising trip within 10 plus or minus 0.4 uA and ``in`` within 5 mV of ``vcm`` at the trip, hold at the three corners on both netlists. The rising delay doubles after extraction, from the wiring capacitance of the slow nodes of the loops, and stays under 66 ns. The crossings are in the Blocks at their crossings document, Comparator.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - MN1, MN2
     - ``nfet_01v8``, 4 fingers of 2/8 um a side
     - long channel and about 0.3 V of overdrive for matching at 10 uA
   * - MP1, MP2
     - ``pfet_01v8_lvt``, 4 fingers of 4/8 um a side
     - LVT keeps the diode voltage low enough that MN2 keeps 0.5 V at ss and -40 C
   * - bias array
     - ``nfet_01v8`` units of 1/8 um, 1 uA each, two rows in common centroid
     - MR is 10 units, MB1 and MB2 12 each, the loop amplifier's and the detector's tails 2 each, the follower 7; MB1 and MB2 set the trip, so they are interleaved and long
   * - MS
     - ``nfet_01v8_lvt``, 8 fingers of 5/0.35 um
     - with its source near ``vcm`` and its body on ``vss``, its threshold nearly equals its gate drive at ss, -40 C and 1.71 V; a single finger there held ``in`` 21 mV below ``vcm`` at the trip and 90 mV below with 40 uA drawn. Its drop does not enter the loop, which senses ``in``
   * - MCG
     - ``nfet_01v8_lvt``, 4 fingers of 8/0.5 um, isolated p-well
     - W/L of 64 keeps its gate-source voltage, and with it ``cg``, low up to 40 uA; the body on ``vcm`` leaves it almost no body effect and keeps its ring on a labelled net, which the guard-ring check needs
   * - MA1, MA2 and cascodes
     - ``nfet_01v8_lvt``, 4 fingers of 2/4 um a side; cascodes 4 fingers of 8/0.5 um a side
     - weak inversion for gain and long channels for a low systematic offset; the narrow pair sets its tail low and the wide cascodes take little gate-source voltage, so the pair keeps its drain-source voltage at 1.71 V with 0.95 V on ``vcm``
   * - ML1, ML2
     - ``pfet_01v8_lvt``, 4 fingers of 5/2 um a side
     - W/L of 10 keeps the diode node ``a``, on which the cascodes stand, high at ss and -40 C; L of 2 um for the output resistance
   * - MC
     - ``nfet_01v8``, 4 fingers of 5/4 um
     - about 0.7 pF on ``cg``, which sets the input loop's crossover near 3 to 4 MHz
   * - MD1, MD2
     - ``pfet_01v8``, 4 fingers of 4.5/2 um a side
     - W/L of 9 leaves MCG 50 mV of margin with 40 uA drawn and MD1 50 mV with none
   * - MFO, MCD
     - ``nfet_01v8`` 6/1 um at 7 uA; 5 fingers of 5/4 um
     - the follower's current and the capacitance on ``dn`` set the sense loop's phase margin
   * - detector
     - ``nfet_01v8_lvt`` pair, 4 fingers of 2/1 um a side; ``pfet_01v8_lvt`` load 2 fingers of 1/1 um
     - LVT devices keep the pair in saturation at the detector's input level of 1.1 to 1.65 V
   * - MK3
     - ``nfet_01v8``, 4 fingers of 3.8/4 um
     - with 1 uA, sets the blanking near 830 ns at the three corners after extraction

The generated list below gives every device as the description builds it. W is the total width over the fingers.

.. generated comparator sizes begin

.. list-table::
   :header-rows: 1

   * - Device
     - Group
     - Model
     - W (um)
     - L (um)
     - Fingers
   * - MN1
     - threshold_n
     - nfet_01v8
     - 8
     - 8
     - 4
   * - MN2
     - threshold_n
     - nfet_01v8
     - 8
     - 8
     - 4
   * - MP1
     - threshold_p
     - pfet_01v8_lvt
     - 16
     - 8
     - 4
   * - MP2
     - threshold_p
     - pfet_01v8_lvt
     - 16
     - 8
     - 4
   * - MR
     - bias
     - nfet_01v8
     - 10
     - 8
     - 10
   * - MB1
     - bias
     - nfet_01v8
     - 12
     - 8
     - 12
   * - MB2
     - bias
     - nfet_01v8
     - 12
     - 8
     - 12
   * - MT
     - bias
     - nfet_01v8
     - 2
     - 8
     - 2
   * - MTD
     - bias
     - nfet_01v8
     - 2
     - 8
     - 2
   * - MTF
     - bias
     - nfet_01v8
     - 7
     - 8
     - 7
   * - MS
     - switch
     - nfet_01v8_lvt
     - 40
     - 0.35
     - 8
   * - MCG
     - common_gate
     - nfet_01v8_lvt
     - 32
     - 0.5
     - 4
   * - MA1
     - pair
     - nfet_01v8_lvt
     - 8
     - 4
     - 4
   * - MA2
     - pair
     - nfet_01v8_lvt
     - 8
     - 4
     - 4
   * - MA1C
     - pair_cascode
     - nfet_01v8_lvt
     - 32
     - 0.5
     - 4
   * - MA2C
     - pair_cascode
     - nfet_01v8_lvt
     - 32
     - 0.5
     - 4
   * - ML1
     - load
     - pfet_01v8_lvt
     - 20
     - 2
     - 4
   * - ML2
     - load
     - pfet_01v8_lvt
     - 20
     - 2
     - 4
   * - MC
     - compensation
     - nfet_01v8
     - 20
     - 4
     - 4
   * - MD1
     - sense
     - pfet_01v8
     - 18
     - 2
     - 4
   * - MD2
     - sense
     - pfet_01v8
     - 18
     - 2
     - 4
   * - MFO
     - follower
     - nfet_01v8
     - 6
     - 1
     - 1
   * - MCD
     - sense_compensation
     - nfet_01v8
     - 25
     - 4
     - 5
   * - ME1
     - detector
     - nfet_01v8_lvt
     - 8
     - 1
     - 4
   * - ME2
     - detector
     - nfet_01v8_lvt
     - 8
     - 1
     - 4
   * - MF1
     - detector_load
     - pfet_01v8_lvt
     - 2
     - 1
     - 2
   * - MF2
     - detector_load
     - pfet_01v8_lvt
     - 2
     - 1
     - 2
   * - MI1P
     - decide_p
     - pfet_01v8_lvt
     - 1
     - 0.5
     - 1
   * - MI1N
     - decide_n
     - nfet_01v8
     - 2
     - 8
     - 2
   * - MI2N
     - buffer_n
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
   * - MI2P
     - buffer_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MW1N
     - wake_n
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MW2N
     - wake_blank_n
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MW3N
     - wake_down_n
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MW1P
     - wake_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MW2P
     - wake_blank_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MW3P
     - wake_down_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MH1
     - hysteresis_source
     - pfet_01v8_lvt
     - 1.6
     - 8
     - 1
   * - MH2
     - hysteresis_switch
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MK1
     - blanking_source
     - nfet_01v8
     - 1
     - 8
     - 1
   * - MK2
     - blanking_reset
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MK3
     - blanking_capacitor
     - nfet_01v8
     - 19
     - 4
     - 5
   * - MK4N
     - ramp_n
     - nfet_01v8
     - 0.42
     - 1
     - 1
   * - MK4P
     - ramp_p
     - pfet_01v8
     - 0.42
     - 1
     - 1
   * - MK5N
     - blank_n
     - nfet_01v8
     - 0.42
     - 0.15
     - 1
   * - MK5P
     - blank_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MHL
     - header
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MPI
     - inverter_p
     - pfet_01v8
     - 1
     - 0.5
     - 1
   * - MNI
     - inverter_n
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
   * - MRS
     - reference_switch
     - nfet_01v8_lvt
     - 4
     - 0.5
     - 2
   * - MTS
     - threshold_switch
     - nfet_01v8_lvt
     - 4
     - 0.5
     - 2
   * - MSR
     - shunt_reference
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MST
     - shunt_threshold
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MX
     - clamp
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MPG
     - park_gate
     - nfet_01v8
     - 1
     - 0.15
     - 1
   * - MPT
     - park_threshold
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MPS
     - park_sense
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MPM
     - park_mirror
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MPD
     - park_decision
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MPO
     - park_stage
     - pfet_01v8
     - 1
     - 0.15
     - 1
   * - MPE
     - park_detector
     - pfet_01v8
     - 1
     - 0.15
     - 1

.. generated comparator sizes end

Operating points
----------------

.. generated comparator run begin

Made by ``make characterise`` on commit ``7ae3d3d`` (2026-12-27 03:51 UTC): 27 ngspice runs of the schematic netlist, and ``signoff sim signoff/comparator.toml blanking --samples 0 -j 3 --corner tt,ss_cold,ff_hot --out build/characterise/blanking``. The amplifier's load comes from ``designs/comparator/load.csv`` and its start-up from ``doc/crossings/amplifier.csv``.

.. generated comparator run end

Each device's drain current (summed over its fingers) and its drain-source voltage less its saturation voltage (first finger) at the three corners, with 0, 20 and 40 uA drawn out of ``in``. Switches, capacitors, the logic and the devices that swing to a rail on either side of the trip (MB2, MD2, the detector) are marked *switch* and are not held to a margin. Every other device must keep 50 mV.

.. generated comparator margins begin

Every device that must saturate keeps at least 50 mV at 9 operating points.

.. generated comparator margins end

Nothing drawn:

.. generated comparator idle begin

.. list-table::
   :header-rows: 1

   * - Device
     - ID tt (uA)
     - ID ss_cold (uA)
     - ID ff_hot (uA)
     - VDS - VDSAT tt (mV)
     - VDS - VDSAT ss_cold (mV)
     - VDS - VDSAT ff_hot (mV)
   * - MN1
     - 10
     - 10
     - 10
     - 575
     - 652
     - 508
   * - MN2
     - 10
     - 9.98
     - 10
     - 615
     - 538
     - 695
   * - MP1
     - 10
     - 9.98
     - 10
     - 559
     - 764
     - 368
   * - MP2
     - 10
     - 9.96
     - 10
     - 532
     - 612
     - 460
   * - MR
     - 10
     - 10
     - 10
     - 574
     - 651
     - 507
   * - MB1
     - 12
     - 12
     - 12
     - 657
     - 695
     - 627
   * - MB2
     - 2.09
     - 2.12
     - 2.12
     - switch
     - switch
     - switch
   * - MT
     - 1.97
     - 1.96
     - 1.98
     - 113
     - 97
     - 129
   * - MTD
     - 2
     - 2
     - 2.01
     - 677
     - 575
     - 773
   * - MTF
     - 6.99
     - 6.96
     - 7.01
     - 493
     - 412
     - 568
   * - MS
     - 7.21e-06
     - 7.18e-06
     - 1.26e-05
     - switch
     - switch
     - switch
   * - MCG
     - 2.02
     - 2.05
     - 1.99
     - 597
     - 521
     - 667
   * - MA1
     - 0.985
     - 1
     - 0.969
     - 372
     - 182
     - 548
   * - MA2
     - 0.985
     - 0.956
     - 1.01
     - 372
     - 187
     - 541
   * - MA1C
     - 0.985
     - 1
     - 0.969
     - 462
     - 525
     - 406
   * - MA2C
     - 0.985
     - 0.956
     - 1.01
     - 461
     - 813
     - 148
   * - ML1
     - 0.985
     - 1
     - 0.969
     - 393
     - 620
     - 190
   * - ML2
     - 0.985
     - 0.956
     - 1.01
     - 394
     - 328
     - 453
   * - MC
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MD1
     - 2.02
     - 2.05
     - 1.99
     - 169
     - 270
     - 78
   * - MD2
     - 2.09
     - 2.12
     - 2.09
     - switch
     - switch
     - switch
   * - MFO
     - 6.99
     - 6.96
     - 7
     - 960
     - 1103
     - 835
   * - MCD
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - ME1
     - 2
     - 2
     - 2.01
     - switch
     - switch
     - switch
   * - ME2
     - 4.96e-21
     - 4.17e-25
     - 9.87e-19
     - switch
     - switch
     - switch
   * - MF1
     - 2
     - 2
     - 2.01
     - switch
     - switch
     - switch
   * - MF2
     - 7.21e-06
     - 7.2e-06
     - 9.73e-06
     - switch
     - switch
     - switch
   * - MI1P
     - 0.000357
     - 1.74e-08
     - 0.062
     - switch
     - switch
     - switch
   * - MI1N
     - 0.000679
     - 4.53e-06
     - 0.0985
     - switch
     - switch
     - switch
   * - MI2N
     - 6.81e-08
     - 6.83e-12
     - 9.8e-06
     - switch
     - switch
     - switch
   * - MI2P
     - 1.87e-06
     - 1.8e-06
     - 1.19e-05
     - switch
     - switch
     - switch
   * - MW1N
     - 6.35e-06
     - 5.74e-06
     - 9e-06
     - switch
     - switch
     - switch
   * - MW2N
     - 3.15e-15
     - 2.72e-19
     - 7.22e-13
     - switch
     - switch
     - switch
   * - MW3N
     - 3.15e-15
     - 2.72e-19
     - 7.22e-13
     - switch
     - switch
     - switch
   * - MW1P
     - 2.72e-11
     - 4.66e-16
     - 1.57e-08
     - switch
     - switch
     - switch
   * - MW2P
     - 2.27e-06
     - 2.02e-06
     - 3.38e-06
     - switch
     - switch
     - switch
   * - MW3P
     - 4.56e-06
     - 3.97e-06
     - 6.77e-06
     - switch
     - switch
     - switch
   * - MH1
     - 3.23e-11
     - 6.18e-13
     - 1.68e-08
     - switch
     - switch
     - switch
   * - MH2
     - 2.95e-11
     - 5.12e-16
     - 1.68e-08
     - switch
     - switch
     - switch
   * - MK1
     - 0.00032
     - 2.71e-06
     - 0.0366
     - switch
     - switch
     - switch
   * - MK2
     - 0.000317
     - 2.41e-08
     - 0.0366
     - switch
     - switch
     - switch
   * - MK3
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MK4N
     - 9.89e-08
     - 2.17e-10
     - 4.04e-06
     - switch
     - switch
     - switch
   * - MK4P
     - 1.9e-06
     - 1.8e-06
     - 6.12e-06
     - switch
     - switch
     - switch
   * - MK5N
     - 2.35e-06
     - 2.36e-06
     - 2.8e-06
     - switch
     - switch
     - switch
   * - MK5P
     - 2.95e-11
     - 5.14e-16
     - 1.69e-08
     - switch
     - switch
     - switch
   * - MHL
     - 1.97
     - 1.96
     - 1.98
     - switch
     - switch
     - switch
   * - MPI
     - 1.87e-06
     - 1.8e-06
     - 1.05e-05
     - switch
     - switch
     - switch
   * - MNI
     - 6.8e-08
     - 6.83e-12
     - 8.36e-06
     - switch
     - switch
     - switch
   * - MRS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MTS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MSR
     - 8.38e-08
     - 8.88e-12
     - 1.39e-05
     - switch
     - switch
     - switch
   * - MST
     - 8.56e-08
     - 8.96e-12
     - 1.44e-05
     - switch
     - switch
     - switch
   * - MX
     - 2.88e-26
     - 6.97e-31
     - 2.89e-18
     - switch
     - switch
     - switch
   * - MPG
     - 1.49e-07
     - 1.76e-11
     - 2.33e-05
     - switch
     - switch
     - switch
   * - MPT
     - 3.55e-05
     - 2.2e-09
     - 0.0051
     - switch
     - switch
     - switch
   * - MPS
     - 4.62e-06
     - 2.12e-10
     - 0.00108
     - switch
     - switch
     - switch
   * - MPM
     - 5.21e-05
     - 3.37e-09
     - 0.00704
     - switch
     - switch
     - switch
   * - MPD
     - 0.000301
     - 2.26e-08
     - 0.0351
     - switch
     - switch
     - switch
   * - MPO
     - 0.000317
     - 2.41e-08
     - 0.0365
     - switch
     - switch
     - switch
   * - MPE
     - 3.4e-11
     - 1.21e-15
     - 1.41e-08
     - switch
     - switch
     - switch

.. generated comparator idle end

20 uA drawn:

.. generated comparator drawn begin

.. list-table::
   :header-rows: 1

   * - Device
     - ID tt (uA)
     - ID ss_cold (uA)
     - ID ff_hot (uA)
     - VDS - VDSAT tt (mV)
     - VDS - VDSAT ss_cold (mV)
     - VDS - VDSAT ff_hot (mV)
   * - MN1
     - 10
     - 10
     - 10
     - 575
     - 652
     - 508
   * - MN2
     - 10
     - 9.98
     - 10
     - 615
     - 538
     - 695
   * - MP1
     - 10
     - 9.98
     - 10
     - 559
     - 764
     - 368
   * - MP2
     - 10
     - 9.96
     - 10
     - 530
     - 610
     - 458
   * - MR
     - 10
     - 10
     - 10
     - 574
     - 651
     - 507
   * - MB1
     - 12
     - 12
     - 12
     - 659
     - 697
     - 629
   * - MB2
     - 12.2
     - 12.3
     - 12.2
     - switch
     - switch
     - switch
   * - MT
     - 1.97
     - 1.96
     - 1.98
     - 112
     - 96
     - 129
   * - MTD
     - 2
     - 1.99
     - 2
     - 481
     - 409
     - 555
   * - MTF
     - 6.95
     - 6.92
     - 6.97
     - 275
     - 227
     - 325
   * - MS
     - 20
     - 20
     - 20
     - switch
     - switch
     - switch
   * - MCG
     - 22
     - 22.1
     - 22
     - 317
     - 281
     - 355
   * - MA1
     - 0.993
     - 1.01
     - 0.977
     - 372
     - 181
     - 548
   * - MA2
     - 0.977
     - 0.946
     - 1
     - 374
     - 189
     - 544
   * - MA1C
     - 0.993
     - 1.01
     - 0.977
     - 462
     - 525
     - 406
   * - MA2C
     - 0.977
     - 0.946
     - 1
     - 570
     - 905
     - 272
   * - ML1
     - 0.993
     - 1.01
     - 0.977
     - 393
     - 620
     - 190
   * - ML2
     - 0.977
     - 0.946
     - 1
     - 283
     - 234
     - 326
   * - MC
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MD1
     - 22
     - 22.1
     - 22
     - 275
     - 357
     - 201
   * - MD2
     - 11.8
     - 11.9
     - 11.8
     - switch
     - switch
     - switch
   * - MFO
     - 6.95
     - 6.92
     - 6.96
     - 1181
     - 1290
     - 1081
   * - MCD
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - ME1
     - 0.95
     - 0.948
     - 0.937
     - switch
     - switch
     - switch
   * - ME2
     - 1.05
     - 1.04
     - 1.06
     - switch
     - switch
     - switch
   * - MF1
     - 0.95
     - 0.948
     - 0.937
     - switch
     - switch
     - switch
   * - MF2
     - 1.05
     - 1.04
     - 1.06
     - switch
     - switch
     - switch
   * - MI1P
     - 2.04
     - 2.04
     - 2.03
     - switch
     - switch
     - switch
   * - MI1N
     - 2.04
     - 2.04
     - 2.03
     - switch
     - switch
     - switch
   * - MI2N
     - 2.28e-06
     - 2.29e-06
     - 2.74e-06
     - switch
     - switch
     - switch
   * - MI2P
     - 7.02e-11
     - 1.38e-15
     - 3.73e-08
     - switch
     - switch
     - switch
   * - MW1N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW2N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW3N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW1P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MW2P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MW3P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MH1
     - 0.368
     - 0.383
     - 0.355
     - switch
     - switch
     - switch
   * - MH2
     - 0.368
     - 0.383
     - 0.355
     - switch
     - switch
     - switch
   * - MK1
     - 0.00032
     - 2.71e-06
     - 0.0366
     - switch
     - switch
     - switch
   * - MK2
     - 0.000317
     - 2.41e-08
     - 0.0366
     - switch
     - switch
     - switch
   * - MK3
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MK4N
     - 9.89e-08
     - 2.17e-10
     - 4.04e-06
     - switch
     - switch
     - switch
   * - MK4P
     - 1.9e-06
     - 1.8e-06
     - 6.12e-06
     - switch
     - switch
     - switch
   * - MK5N
     - 2.35e-06
     - 2.36e-06
     - 2.8e-06
     - switch
     - switch
     - switch
   * - MK5P
     - 2.95e-11
     - 5.14e-16
     - 1.69e-08
     - switch
     - switch
     - switch
   * - MHL
     - 1.97
     - 1.96
     - 1.98
     - switch
     - switch
     - switch
   * - MPI
     - 1.87e-06
     - 1.8e-06
     - 1.05e-05
     - switch
     - switch
     - switch
   * - MNI
     - 6.8e-08
     - 6.83e-12
     - 8.36e-06
     - switch
     - switch
     - switch
   * - MRS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MTS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MSR
     - 8.38e-08
     - 8.88e-12
     - 1.39e-05
     - switch
     - switch
     - switch
   * - MST
     - 8.56e-08
     - 8.96e-12
     - 1.44e-05
     - switch
     - switch
     - switch
   * - MX
     - 1.59e-23
     - 9.12e-33
     - 5.4e-18
     - switch
     - switch
     - switch
   * - MPG
     - 1.66e-07
     - 1.95e-11
     - 2.63e-05
     - switch
     - switch
     - switch
   * - MPT
     - 3.55e-05
     - 2.2e-09
     - 0.0051
     - switch
     - switch
     - switch
   * - MPS
     - 1.05e-05
     - 4.45e-10
     - 0.0023
     - switch
     - switch
     - switch
   * - MPM
     - 9.27e-05
     - 6.13e-09
     - 0.0116
     - switch
     - switch
     - switch
   * - MPD
     - 2.5e-06
     - 7.97e-11
     - 0.000815
     - switch
     - switch
     - switch
   * - MPO
     - 1.53e-06
     - 5.11e-11
     - 0.000488
     - switch
     - switch
     - switch
   * - MPE
     - 5.35e-05
     - 3.4e-09
     - 0.00721
     - switch
     - switch
     - switch

.. generated comparator drawn end

40 uA drawn:

.. generated comparator full begin

.. list-table::
   :header-rows: 1

   * - Device
     - ID tt (uA)
     - ID ss_cold (uA)
     - ID ff_hot (uA)
     - VDS - VDSAT tt (mV)
     - VDS - VDSAT ss_cold (mV)
     - VDS - VDSAT ff_hot (mV)
   * - MN1
     - 10
     - 10
     - 10
     - 575
     - 652
     - 508
   * - MN2
     - 10
     - 9.98
     - 10
     - 615
     - 538
     - 695
   * - MP1
     - 10
     - 9.98
     - 10
     - 559
     - 764
     - 368
   * - MP2
     - 10
     - 9.96
     - 10
     - 527
     - 607
     - 455
   * - MR
     - 10
     - 10
     - 10
     - 574
     - 651
     - 507
   * - MB1
     - 12
     - 12
     - 12
     - 661
     - 700
     - 632
   * - MB2
     - 12.2
     - 12.3
     - 12.2
     - switch
     - switch
     - switch
   * - MT
     - 1.97
     - 1.96
     - 1.98
     - 112
     - 96
     - 129
   * - MTD
     - 1.99
     - 1.98
     - 2
     - 372
     - 312
     - 435
   * - MTF
     - 6.92
     - 6.88
     - 6.95
     - 168
     - 133
     - 209
   * - MS
     - 40
     - 40
     - 40
     - switch
     - switch
     - switch
   * - MCG
     - 42
     - 42.1
     - 42
     - 172
     - 153
     - 197
   * - MA1
     - 0.997
     - 1.02
     - 0.98
     - 372
     - 181
     - 547
   * - MA2
     - 0.973
     - 0.942
     - 0.997
     - 375
     - 189
     - 545
   * - MA1C
     - 0.997
     - 1.02
     - 0.98
     - 462
     - 525
     - 406
   * - MA2C
     - 0.973
     - 0.942
     - 0.997
     - 608
     - 938
     - 314
   * - ML1
     - 0.997
     - 1.02
     - 0.98
     - 393
     - 621
     - 190
   * - ML2
     - 0.973
     - 0.942
     - 0.997
     - 246
     - 201
     - 284
   * - MC
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MD1
     - 42
     - 42.1
     - 42
     - 317
     - 394
     - 247
   * - MD2
     - 12
     - 12
     - 12
     - switch
     - switch
     - switch
   * - MFO
     - 6.92
     - 6.88
     - 6.93
     - 1288
     - 1385
     - 1199
   * - MCD
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - ME1
     - 0.939
     - 0.936
     - 0.925
     - switch
     - switch
     - switch
   * - ME2
     - 1.05
     - 1.05
     - 1.07
     - switch
     - switch
     - switch
   * - MF1
     - 0.939
     - 0.936
     - 0.925
     - switch
     - switch
     - switch
   * - MF2
     - 1.05
     - 1.05
     - 1.06
     - switch
     - switch
     - switch
   * - MI1P
     - 2.04
     - 2.04
     - 2.04
     - switch
     - switch
     - switch
   * - MI1N
     - 2.04
     - 2.04
     - 2.04
     - switch
     - switch
     - switch
   * - MI2N
     - 2.29e-06
     - 2.3e-06
     - 2.75e-06
     - switch
     - switch
     - switch
   * - MI2P
     - 5.99e-11
     - 1.16e-15
     - 3.22e-08
     - switch
     - switch
     - switch
   * - MW1N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW2N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW3N
     - 2.36e-07
     - 2.7e-11
     - 3.83e-05
     - switch
     - switch
     - switch
   * - MW1P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MW2P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MW3P
     - 6.11e-06
     - 5.4e-06
     - 0.000122
     - switch
     - switch
     - switch
   * - MH1
     - 0.245
     - 0.256
     - 0.236
     - switch
     - switch
     - switch
   * - MH2
     - 0.245
     - 0.256
     - 0.236
     - switch
     - switch
     - switch
   * - MK1
     - 0.00032
     - 2.71e-06
     - 0.0366
     - switch
     - switch
     - switch
   * - MK2
     - 0.000317
     - 2.41e-08
     - 0.0366
     - switch
     - switch
     - switch
   * - MK3
     - 0
     - 0
     - 0
     - switch
     - switch
     - switch
   * - MK4N
     - 9.89e-08
     - 2.17e-10
     - 4.04e-06
     - switch
     - switch
     - switch
   * - MK4P
     - 1.9e-06
     - 1.8e-06
     - 6.12e-06
     - switch
     - switch
     - switch
   * - MK5N
     - 2.35e-06
     - 2.36e-06
     - 2.8e-06
     - switch
     - switch
     - switch
   * - MK5P
     - 2.95e-11
     - 5.14e-16
     - 1.69e-08
     - switch
     - switch
     - switch
   * - MHL
     - 1.97
     - 1.96
     - 1.98
     - switch
     - switch
     - switch
   * - MPI
     - 1.87e-06
     - 1.8e-06
     - 1.05e-05
     - switch
     - switch
     - switch
   * - MNI
     - 6.8e-08
     - 6.83e-12
     - 8.36e-06
     - switch
     - switch
     - switch
   * - MRS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MTS
     - 10
     - 10
     - 10
     - switch
     - switch
     - switch
   * - MSR
     - 8.38e-08
     - 8.88e-12
     - 1.39e-05
     - switch
     - switch
     - switch
   * - MST
     - 8.56e-08
     - 8.96e-12
     - 1.44e-05
     - switch
     - switch
     - switch
   * - MX
     - 3.51e-23
     - 8.03e-31
     - 8.51e-18
     - switch
     - switch
     - switch
   * - MPG
     - 1.72e-07
     - 2.02e-11
     - 2.73e-05
     - switch
     - switch
     - switch
   * - MPT
     - 3.55e-05
     - 2.2e-09
     - 0.0051
     - switch
     - switch
     - switch
   * - MPS
     - 1.55e-05
     - 6.46e-10
     - 0.00321
     - switch
     - switch
     - switch
   * - MPM
     - 0.000121
     - 8.28e-09
     - 0.0145
     - switch
     - switch
     - switch
   * - MPD
     - 2.11e-06
     - 6.81e-11
     - 0.000685
     - switch
     - switch
     - switch
   * - MPO
     - 1.33e-06
     - 4.53e-11
     - 0.000421
     - switch
     - switch
     - switch
   * - MPE
     - 7.19e-05
     - 4.65e-09
     - 0.00924
     - switch
     - switch
     - switch

.. generated comparator full end

Loops
-----

Each loop is opened at one gate, the input loop at MA2 and the sense loop at MFO, with the DC path closed through a 1 GH inductor and the AC signal driven through a 1 F capacitor. ``in`` carries the amplifier's output resistance to ``vcm`` and its output capacitance, both from the extracted amplifier at the same corner (``designs/comparator/load.csv``, written by ``make load``). The table gives the unity-gain frequency and the phase margin of the return ratio.

.. generated comparator loops begin

.. list-table::
   :header-rows: 1

   * - Loop
     - Drawn from in
     - tt
     - ss_cold
     - ff_hot
   * - input
     - 0 uA
     - 3.24 MHz, 64 deg
     - 3.67 MHz, 65 deg
     - 2.89 MHz, 63 deg
   * - input
     - 20 uA
     - 3.42 MHz, 72 deg
     - 3.81 MHz, 73 deg
     - 3.14 MHz, 71 deg
   * - input
     - 40 uA
     - 3.36 MHz, 73 deg
     - 3.71 MHz, 74 deg
     - 3.11 MHz, 72 deg
   * - sense
     - 0 uA
     - 4.65 MHz, 83 deg
     - 5.75 MHz, 82 deg
     - 3.98 MHz, 84 deg
   * - sense
     - 20 uA
     - 21.7 MHz, 62 deg
     - 24.5 MHz, 61 deg
     - 19.9 MHz, 62 deg
   * - sense
     - 40 uA
     - 28.1 MHz, 56 deg
     - 31.5 MHz, 55 deg
     - 25.9 MHz, 56 deg

.. generated comparator loops end

The unity-gain frequency of the input loop is compared at one point with a hand estimate:

.. generated comparator check begin

At tt with nothing drawn, gm of MA2 is 19.7 uS and the gate of MC holds 614 fF on cg. MCG follows cg into the amplifier's 293 fF on in with a gain of 0.83 (its gm is 50.1 uS and its gmbs 9.33 uS), which also leaves 7.6 fF of its gate-source capacitance on cg. The estimate, 4.21 MHz, stands against 3.24 MHz from the loop run (-23 %); it leaves out the drains on cg and the pole of the load mirror.

.. generated comparator check end

Blanking
--------

The ``blanking`` testbench releases ``pd`` with 20 uA drawn and prints the time until ``wake`` passes 0.9 V, which the project's row ``blanking_time`` holds within 650 and 900 ns at the three corners; the table gives it on the extracted netlist, where the wiring on ``ramp`` lengthens it by about 15 % over the schematic. The blanking must exceed 650 ns (1.3 times the amplifier's start-up limit) and 1.3 times the amplifier's longest quiet time, and end by 900 ns at the three corners. The last column sets it against the amplifier's longest start-up after extraction, over the crossings of *Blocks at their crossings*.

.. generated comparator blanking begin

.. list-table::
   :header-rows: 1

   * - Corner
     - Blanking (ns)
     - Least (ns)
     - Most (ns)
     - Over the longest start-up
     - Verdict
   * - tt
     - 791.9
     - 650.0
     - 900
     - 2.29
     - met
   * - ss_cold
     - 827.9
     - 650.0
     - 900
     - 2.40
     - met
   * - ff_hot
     - 772.5
     - 650.0
     - 900
     - 2.24
     - met

The amplifier's longest start-up over its crossings is 345.4 ns and its longest quiet time 100.3 ns, so the blanking must exceed 650 ns.

.. generated comparator blanking end

Supply
------

The branches from ``vdd`` with nothing drawn, after the blanking.

.. generated comparator supply begin

.. list-table::
   :header-rows: 1

   * - Branch (uA)
     - tt
     - ss_cold
     - ff_hot
   * - threshold mirror (MP1, MP2)
     - 20.01
     - 19.94
     - 20.06
   * - common gate (MD1)
     - 2.02
     - 2.05
     - 1.99
   * - sensed copy (MD2)
     - 2.09
     - 2.12
     - 2.09
   * - loop amplifier (ML1, ML2)
     - 1.97
     - 1.96
     - 1.98
   * - detector (MF1, MF2)
     - 2.00
     - 2.00
     - 2.01
   * - follower (MFO)
     - 6.99
     - 6.96
     - 7.00
   * - output stage (MI1P)
     - 0.00
     - 0.00
     - 0.06
   * - sum of the branches
     - 35.08
     - 35.02
     - 35.19
   * - vdd current
     - 35.08
     - 35.02
     - 35.31

.. generated comparator supply end
