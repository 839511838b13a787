.. the prose is written by hand; the lines between each pair of "generated" comments are written by
   make characterise (designs/comparator/characterise.py) from its ngspice runs

Current comparator
==================

``truma_comparator`` makes the wake decision of the receiver. It compares the current that the amplifier sinks from ``in`` with the threshold current into ``ith``, holds ``in`` at ``vcm`` while it does so, and drives ``wake`` high when the drawn current exceeds the threshold. ``wake`` is held low in power-down and for a blanking time after ``pd`` falls. The block is described in ``designs/comparator/comparator.py``, which builds its subcircuit from the library's primitives (``Mirror``, ``UnitArray`` and ``UnitTransistor``), and it is sized by hand.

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
     - bias reference, 10 uA into the pin
   * - ``vcm``
     - input
     - 0.9 V reference for the input node, shared with the amplifier; it carries only leakage
   * - ``ith``
     - input
     - threshold current, 10 uA into the pin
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

The threshold current is mirrored twice, through an NMOS mirror (MN1, MN2) and a PMOS mirror (MP1, MP2), and sourced into the input node ``x``. A sink MB1 of 12 uA from the bias array also draws from ``x``, and the input switch MS joins ``x`` to ``in``. The common-gate transistor MCG, an LVT NMOS in an isolated p-well with its body on ``x``, supplies the rest. By Kirchhoff's current law its current is 12 uA less the threshold plus the drawn current, so it carries 2 uA with nothing drawn, and exactly the 12 uA of MB1 when the drawn current equals the threshold.

A loop amplifier holds ``in`` at ``vcm`` by driving the gate ``cg`` of MCG. It is an LVT NMOS pair (MA1 on ``vcm``, MA2 on ``in``) with a PMOS mirror load (ML1, ML2) and a tail of 2 uA. The pair's drains are cascoded by MA1C and MA2C, whose gates both sit on the diode node ``a``, so that both drains stay at one voltage while ``cg`` moves with the current; in a trial without them the drain-induced shift of the pair's threshold left ``in`` 7 mV below ``vcm`` at the trip at ss and -40 C. The pair senses ``in`` rather than ``x``, so the drop across the switch does not move the input. MC, an NMOS capacitor on ``cg``, sets the loop's bandwidth. A header MHL cuts the load in power-down.

The current of MCG is sensed at its drain ``dn`` by the PMOS pair MD1 and MD2 and compared with a second sink MB2 of 12 uA at node ``dc``. A diode at ``dn`` would take a threshold voltage of headroom from MCG, up to 0.8 V for a standard PMOS at ss and -40 C, and at 1.71 V with ``vcm`` at 0.95 V none would be left. Instead the follower MFO places the gate ``gd`` of both sense transistors one NMOS gate-source voltage below ``dn``, so MD1 runs with a drain-source voltage of a few hundred millivolts, and MD1 and MD2 can be long, strongly inverted devices that match well. MCD on ``dn`` compensates this local loop. The detector, an LVT NMOS pair (ME1 on ``dn``, ME2 on ``dc``) with an LVT PMOS mirror load, judges the decision where ``dc`` crosses ``dn``. At that point MD1 and MD2 see the same gate, source and drain voltages, so their currents are equal whatever their region, and the trip is the current at which MCG carries what MB2 sinks. The rising trip is therefore the threshold plus the difference between MB2 and MB1, both units of one array.

The detector's output ``dd`` falls as the drawn current passes the threshold, but only as far as the detector's tail, which sits near 1 V at ff and 85 C. A PMOS stage MI1P against a 2 uA sink MI1N turns this into a full swing at ``d0``, an inverter gives ``d1``, and ``wake`` is the NOR of ``d1`` and the blanking signal.

Once tripped, ``d1`` turns on MH2, which sources a tenth of the threshold (about 1 uA, from MH1 on the gate of the PMOS threshold mirror) into ``dc``. ``dc`` then stays above ``dn`` until the sensed current has fallen by that much below MB2, which gives the hysteresis. Injected at ``x``, the same step would kick the input loop at the trip.

The blanking node ``ramp`` is held at ``vdd`` by MK2 in power-down. From the release a 1 uA unit MK1 discharges the NMOS capacitor MK3 on it, which stays in inversion over the ramp, and two inverters of long channel turn the ramp into ``blank``, high until the ramp passes the first inverter's threshold. A new fall of ``pd`` restarts it, as MK2 recharges the ramp in a few nanoseconds.

Power-down
----------

``pd`` high turns off every branch and parks every node at a rail or at ``vcm``, so that no junction is forward-biased and no gate floats.

.. list-table::
   :header-rows: 1

   * - Node
     - Held at
     - By
   * - ``iref``, ``ith``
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
     - MK2, so ``blank`` is high and ``wake`` low

Logic transistors whose PMOS is off in power-down have channels of 0.5 um, because at 0.15 um the NOR, the inverters and the header leaked about 190 nA together at ff and 85 C.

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
     - MR is 10 units, MB1 and MB2 12 each, the loop amplifier's and the detector's tails 2 each, the follower 6; MB1 and MB2 set the trip, so they are interleaved and long
   * - MS
     - ``nfet_01v8_lvt``, 5/0.35 um
     - as the amplifier's input switch; its drop does not enter the loop, which senses ``in``
   * - MCG
     - ``nfet_01v8_lvt``, 4 fingers of 8/0.5 um, isolated p-well
     - W/L of 64 keeps its gate-source voltage, and with it ``cg``, low up to 40 uA; the body on ``x`` removes the body effect
   * - MA1, MA2 and cascodes
     - ``nfet_01v8_lvt``, 4 fingers of 4/4 um; cascodes 4 fingers of 4/1 um
     - weak inversion for gain; long channels for a low systematic offset
   * - ML1, ML2
     - ``pfet_01v8_lvt``, 2 fingers of 3/2 um
     - small gates keep the mirror's pole well above the loop's crossover; L of 2 um for its output resistance
   * - MC
     - ``nfet_01v8``, 4 fingers of 5/4 um
     - about 0.7 pF on ``cg``, which sets the input loop's crossover near 5 MHz
   * - MD1, MD2
     - ``pfet_01v8``, 4 fingers of 4.5/2 um a side
     - W/L of 9 leaves MCG 50 mV of margin with 40 uA drawn and MD1 50 mV with none
   * - MFO, MCD
     - ``nfet_01v8`` 6/1 um at 6 uA; 5 fingers of 5/4 um
     - the follower's current and the capacitance on ``dn`` set the sense loop's phase margin
   * - detector
     - ``nfet_01v8_lvt`` pair, 4 fingers of 2/1 um a side; ``pfet_01v8_lvt`` load 2 fingers of 1/1 um
     - LVT devices keep the pair in saturation at the detector's input level of 1.1 to 1.65 V
   * - MK3
     - ``nfet_01v8``, 4 fingers of 4.4/4 um
     - with 1 uA, sets the blanking near 810 ns at the three corners

The generated list below gives every device as the description builds it. W is the total width over the fingers.

.. generated comparator sizes begin
.. generated comparator sizes end

Operating points
----------------

.. generated comparator run begin
.. generated comparator run end

Each device's drain current (summed over its fingers) and its drain-source voltage less its saturation voltage (first finger) at the three corners, with 0, 20 and 40 uA drawn out of ``in``. Switches, capacitors, the logic and the devices that swing to a rail on either side of the trip (MB2, MD2, the detector) are marked *switch* and are not held to a margin. Every other device must keep 50 mV.

.. generated comparator margins begin
.. generated comparator margins end

Nothing drawn:

.. generated comparator idle begin
.. generated comparator idle end

20 uA drawn:

.. generated comparator drawn begin
.. generated comparator drawn end

40 uA drawn:

.. generated comparator full begin
.. generated comparator full end

Loops
-----

Each loop is opened at one gate, the input loop at MA2 and the sense loop at MFO, with the DC path closed through a 1 GH inductor and the AC signal driven through a 1 F capacitor. ``in`` carries the amplifier's output resistance to ``vcm`` and its output capacitance, both from the extracted amplifier at the same corner (``designs/comparator/load.csv``, written by ``make load``). The table gives the unity-gain frequency and the phase margin of the return ratio.

.. generated comparator loops begin
.. generated comparator loops end

The unity-gain frequency of the input loop is compared at one point with a hand estimate:

.. generated comparator check begin
.. generated comparator check end

Blanking
--------

The ``blanking`` testbench releases ``pd`` with 20 uA drawn and prints the time until ``wake`` passes 0.9 V. The blanking must exceed 650 ns (1.3 times the amplifier's start-up limit) and 1.3 times the amplifier's longest quiet time, and end by 900 ns at the three corners. The last column sets it against the amplifier's longest start-up after extraction, over the crossings of *Blocks at their crossings*.

.. generated comparator blanking begin
.. generated comparator blanking end

Supply
------

The branches from ``vdd`` with nothing drawn, after the blanking.

.. generated comparator supply begin
.. generated comparator supply end
