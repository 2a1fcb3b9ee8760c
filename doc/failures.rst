Design failures
===============

Each entry is a first cut that failed in simulation, with its cause and the fix that went into the design. Every figure here comes from a schematic simulation with the kit's models at tt unless a corner is given, run with signoff sim on the bench that the note names.

Bias resistor five times too small
----------------------------------

R_B had first been sized for a res_high_po sheet resistance of 2 kohm/sq, which made it about five times too small and the bias current far too high. The kit's model gives about 330 ohm/sq at tt (R is about 995 ohm/um times L plus 960 ohm at W 0.35 um, and 230 ohm/um times L plus 280 ohm at W 1.41 um). Every resistor in the chain was sized from those fits, and R_B is now W 1.41 um, L 61 um (about 14 kohm).

Bias current followed the supply
--------------------------------

Without a cascode, the output currents changed by 9.7% from 1.4 to 1.8 V (bias_op), through the channel-length modulation of the mirrors. An NMOS cascode in the loop and 32/8 lvt PMOS mirrors bring the change under 2%.

Start-up pull-up drew 1 uA
--------------------------

The start-up node's pull-up took 1.06 uA from the supply in operation (bias_op), a fifth of a unit current. Three 0.42/20 devices in series now take about 0.09 uA.

PMOS of L 60 um has no model
----------------------------

A long mirror of L 60 um failed to load, because the pfet_01v8_lvt bins stop at L 20.2 um. The mirrors use L 8 um and wider devices.

Start-up current rang under the trapezoidal method
--------------------------------------------------

The startup bench read a 6% error in the bias current long after the ramp, from trapezoidal ringing in the charge currents of the long mirror devices. The bench integrates with gear.

Mixer gm pair current high
--------------------------

The gm pair first carried 58.8 uA a side against the 50 uA intended (mixer), because its drains sit well above the bias diode's and its current rises with Vds. The pair is now nine of the diode's 16 um fingers, which gives about 50 uA a side. The mixer's whole draw is 111 uA against its budget of 100 uA, which the power limit absorbs (0.543 mW for the receiver at tt).

IF gain 12 dB short
-------------------

The first kw_if1 and kw_if2 gave 12 dB less than their gain budget. A stage's gain is gm RL times the divider of its coupling cap against the pair's gate, and the first cut was short on these. The couplers are now 1.5 pF, the pairs W 32 um and the loads about 15 kohm and 14 kohm, which gives 41.3 dB for the two stages at tt (ifchain, schematic).

Slicer pair in triode at ss, 1.4 V
----------------------------------

With diode loads of W 3 um, L 1.5 um, the low side of the first stage sat at 0.48 V at ss, 1.4 V, 0 C, and the input device on that side had 16 mV of Vds above Vdsat (slicer_op). The loads, the cross-coupled pair and the second-stage mirrors are now four times wider, so that node sits near 0.7 V and the margin is 173 mV.

Slicer hysteresis 50% high
--------------------------

With the cross-coupled pair 1.25 times the diodes, the trip points were at plus and minus 7.5 mV instead of 5 mV, because the first stage runs near weak inversion. A ratio of 1.17 gives plus and minus 5.0 mV at ss (slicer_op).

False mark after the LO started
-------------------------------

The first CI run decoded 37 of 40 mismatch draws at ss, 3 mV (rx_3mv_mismatch). Each of the three failures read the quiet sample at 0.25 us as a mark, with the slicer input 18 to 34 mV on the wrong side, and then decoded 1011 correctly. The rx_burst bench started its LO with the record, from an operating point with LOP low and LON high. In a copy of the CI deck for draw 37, run with no carrier, the mixer's differential output moved from -8.5 mV at that operating point to a mean of +11.2 mV once the LO switched, and the step overloaded the IF chain. DET - REF came back within 0.5 mV of its quiet value only about 0.6 us later, as the detector's input couplers discharged. A start from both LO phases high, tried first, decoded only 27 of 40 draws and was dropped. The bench now runs the LO for 1 us before the record starts, as the LO of a receiver in use runs before a burst arrives. The settling after the LO is switched on has no row, and was read from draw 37 alone.

Bench errors
------------

Several decks failed before they measured anything: vectors read after a second analysis had replaced the plot, a save placed after .noise, the scalar onoise taken as a density, a test source with its phase reversed, a DC sweep of a latch that lost its state at every point (the trip points are now read from a slow transient triangle), vectors of rx_burst that were not saved before they were measured, and a comparison written with > in a let line, which ngspice reads as a redirection (the decks use gt and lt).
