kedge-wake datasheet
====================

kedge-wake is an on-off-keyed wake-up receiver on SKY130 for a 400 MHz carrier keyed at 2 Mb/s. A rail-to-rail LO at 380 MHz drives a CMOS Gilbert mixer, two AC-coupled stages amplify the 20 MHz IF, a square-law detector compares the IF envelope with a matched replica branch and a threshold current, and a slicer with hysteresis gives the bit. The correlator samples the bit on the 2 MHz bit clock and asserts wake when the last 16 bits equal the address at its pins.

Every figure below names its run and its netlist. "CI" is the run of `.ci/run` on a clean clone that the README records, "extracted core" means kw_bias, kw_mixer and kw_if1 from their extracted layouts with the rest of the chain on the schematic, and "model" means the real-number model in model/, fitted at the same corner by the model bench in that run. The corners are tt (1.8 V, 27 C), ss (1.4 V, 0 C, high resistors and capacitors) and ff (1.8 V, 70 C, low resistors and capacitors).

Pins
----

kw_rx is the analog chain. It needs the LO, the threshold current and a supply, and gives the sliced bit.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.4 to 1.8 V. VSS is the substrate.
   * - RFP, RFN
     - analog in
     - Carrier from a 100 ohm differential source. The inputs are AC coupled by 12 pF MIM capacitors.
   * - LOP, LON
     - analog in
     - Complementary LO at 380 MHz, 0 to VDD, from 50 ohm each with edges of about 100 ps. A high level down to 0.7 VDD is allowed.
   * - ITH
     - current in
     - Threshold current of about 17 uA into an NMOS diode, the same at every corner. A tenth of it is mirrored into the replica's load. ITH must flow before the receiver is used, so that the slicer never starts inside its hysteresis.
   * - DOUT
     - digital out
     - High during a mark. It is asynchronous to the bit clock and must be sampled through the correlator's synchroniser.

kw_corr is the correlator, synthesised from rtl/kw_corr.sv.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 2 MHz bit clock, rising at mid-bit.
   * - rst_n
     - in
     - Asynchronous reset, active low, released on the second rising edge of clk after rst_n rises.
   * - din
     - in
     - DOUT of kw_rx, through two synchronising flip-flops.
   * - addr[15:0]
     - in
     - Address. addr[15] is the first bit received. addr and clear are sampled on clk and must be synchronous to it.
   * - clear
     - in
     - Clears wake and the record of a mark.
   * - wake
     - out
     - Set when the last 16 sampled bits equal addr and at least one mark has been sampled since reset or clear, and held until clear or reset. A match in the cycle of clear keeps wake set.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.4 to 1.8 V
   * - Temperature
     - 0 to 70 C
   * - Carrier
     - 400 MHz, on-off keyed at 2 Mb/s, envelope edges of 10 ns
   * - LO
     - 380 MHz, complementary, high level from 0.7 VDD to VDD
   * - Threshold current ITH
     - about 17 uA from a source with 1 Mohm or more in parallel
   * - Bit clock
     - 2 MHz, rising at mid-bit, edges of a few ns

Characteristics
---------------

These are the rows that CI holds the design to. The margin is the distance of the worst result from the limit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 24 12 18

   * - Row
     - Limit
     - Result
     - Margin
     - Run, netlist
   * - Burst 1011 at 1 mV, tt, bit errors
     - 0
     - 0, least slicer margin 13.2 mV
     - 13.2 mV
     - CI rx_burst, extracted core
   * - Burst 1011 at 3 mV, every corner, bit errors
     - 0
     - 0, least margin 22.2 mV (ff)
     - 22.2 mV
     - CI rx_burst, extracted core
   * - Burst 1011 at 3 mV, ss, share of 40 mismatch draws decoded
     - 0.95
     - 1.00, least margin 23.3 mV (draw 7)
     - 2 draws
     - CI rx_burst, extracted core
   * - Detector and slicer, ss, share of 40 draws resolved
     - 0.95
     - 1.00, least margin 23.2 mV (draw 7)
     - 2 draws
     - CI detslicer, schematic
   * - Mixer conversion gain at 20 MHz
     - 4 dB or more
     - 11.05 dB (ss) to 12.05 dB (tt)
     - 7.05 dB
     - CI mixer, extracted core
   * - Gain change, LO high level from VDD to 0.7 VDD
     - under 1 dB
     - 0.75 dB (ss)
     - 0.25 dB
     - CI mixer, extracted core
   * - Supply power, tt, LO source excluded
     - 1.0 mW or less
     - 0.681 mW
     - 0.319 mW
     - CI rx_burst, extracted core
   * - Model against transistors, gain from mixer input to kw_if2 output at 20 MHz
     - 1.5 dB or less
     - 0.017 dB (tt), 0.018 dB (ss), 0.020 dB (ff)
     - 1.48 dB
     - CI model, model and extracted core
   * - Input-referred noise at 20 MHz, tt (stretch)
     - 12 nV/rtHz or less
     - 12.10 nV/rtHz, missed
     - -0.10 nV/rtHz
     - CI noise, extracted core
   * - Bias settling after a 1 us or 100 us supply ramp
     - 10 us or less
     - 4.68 us (ss, 1 us ramp)
     - 5.3 us
     - CI startup, extracted core
   * - Beta-multiplier return ratio
     - -2 dB or less
     - -4.62 dB (ff)
     - 2.6 dB
     - CI bias_loop, extracted core
   * - Correlator bench around the model, failed checks
     - 0
     - 0 of 1,325
     - 
     - CI logic, model at ss
   * - Unknown outputs after reset in Icarus
     - 0
     - 0 of 200 checked cycles
     - 
     - CI logic, RTL
   * - Routing violations of the correlator
     - 0
     - 0
     - 
     - CI flow, sky130hd
   * - Setup slack, slow and fast corners, 5% derate
     - 0 ns or more
     - 395.6 ns (slow)
     - 395.6 ns
     - CI flow, routed
   * - Hold slack, slow and fast corners, 5% derate
     - 0 ns or more
     - 0.219 ns (fast)
     - 0.219 ns
     - CI flow, routed

The project's own rows are held the same way.

.. list-table::
   :header-rows: 1
   :widths: 34 12 24 12 18

   * - Row
     - Limit
     - Result
     - Margin
     - Run, netlist
   * - DET - REF per mV of supply ripple, 100 kHz to 10 MHz
     - 0.1 mV/mV or less
     - 0.088 mV/mV (ff, 3 mV mark)
     - 0.012 mV/mV
     - CI det_supply, extracted core
   * - DET - REF settling after the LO starts, no carrier
     - 1 us or less
     - 0 us (DET - REF stays within 1.2 mV)
     - 1 us
     - CI lo_start, extracted core
   * - The same over 40 draws at ss
     - 1 us or less
     - 0.611 us (draw 12)
     - 0.389 us
     - CI lo_start, extracted core
   * - Slicer decision at 10 mV after a 300 mV overload
     - 50 ns or less
     - 36.9 ns (ss)
     - 13.1 ns
     - CI detslicer, schematic
   * - Least carrier that the model decodes, tt
     - 1 mV or less
     - 0.931 mV
     - 0.069 mV
     - CI model, model

Sensitivity
-----------

The transistors decode the 1011 burst at 1 mV at tt with a least slicer margin of 13.2 mV, and at 3 mV with 25.0, 27.4 and 22.2 mV at tt, ss and ff (CI rx_burst, extracted core). The margin at 3 mV is set by the space samples, where the slicer input is the threshold step less the residue of the last mark. It no longer grows with the carrier, because the detector's step is then far past the threshold.

The model, fitted at each corner, gives the least carrier amplitude at which the noiseless burst decodes with margin (sensitivity_mv). With the input-referred noise of the noise bench added as a seeded source, it counts the wrong samples of 40 bursts (200 samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity, model
     - Margin at 1 mV, model
     - Margin at 3 mV, model
     - Wrong samples of 200 at 1 mV, model with noise
     - Wrong samples of 200 at 3 mV, model with noise
   * - tt
     - 0.931 mV
     - 13.0 mV
     - 26.4 mV
     - 1
     - 0
   * - ss
     - 1.090 mV
     - 1.2 mV, every mark missed
     - 28.6 mV
     - 117
     - 0
   * - ff
     - 1.016 mV
     - 7.4 mV, every mark missed
     - 23.2 mV
     - 28
     - 0

At 3 mV and ss the model gives a slicer input of 28.6 mV at 1.25 us, the space sample after the first mark, against 27.4 mV from the transistors (CI rx_burst, extracted core).

Power
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - Burst
     - Supply current
     - Supply power
   * - tt, 1.8 V, 27 C
     - 1 mV
     - 378 uA
     - 0.681 mW
   * - tt, 1.8 V, 27 C
     - 3 mV
     - 377 uA
     - 0.679 mW
   * - ss, 1.4 V, 0 C
     - 3 mV
     - 288 uA
     - 0.403 mW
   * - ff, 1.8 V, 70 C
     - 3 mV
     - 507 uA
     - 0.913 mW

The figures come from CI rx_burst with the extracted core, averaged from 0.3 to 2.5 us of the record, and include the 17 uA threshold source, which is fed from the supply. The LO source is excluded. The constant-gm currents rise by about half at ff with low resistors, which is why the ff power is higher.

Start-up
--------

After the supply ramp, the bias settles within 4.7 us (ss, 1 us ramp), without a reset (CI startup, extracted core). The IF stages' tail and cascode gates are filtered through 1 Mohm and 10 pF against supply ripple, so their currents are within 2% of final after 54.6 us at tt, 62.6 us at ss and 48.1 us at ff, and DET - REF is within 2 mV of its quiet value after 44.2, 50.6 and 39.4 us (make powerup, extracted core). The receiver should be powered about 70 us before it must decode.

The LO must run before a burst. When it starts, the mixer's output offset steps onto the AC-coupled chain, and DET - REF is back within 2 mV of its final value 0.611 us later at most (40 draws at ss, CI lo_start, extracted core). The benches run the LO for 1 us before the record.

The correlator's reset is asserted at once and released on the second rising edge of clk after rst_n rises. Its bit record is then clear, and wake is low until a mark has been sampled.

Correlator timing
-----------------

The bit at the middle of bit period n is taken by the first synchronising flip-flop on the rising edge of clk in that period. It reaches the 16-bit record two edges later, and wake rises on the third edge, 1.5 us after the address's last bit was sampled. clear acts on the edge at which it is sampled. addr and clear are constrained as synchronous inputs with up to 100 ns of input delay.

The correlator went through the stock OpenROAD flow on sky130hd (flow/run.sh, CI flow). It has 103 cells, 22 of them flip-flops, in 1,090 um^2 of cells on a 2,044 um^2 die, with no routing violation. With the 5% derate its worst setup slack is 395.6 ns at ss_100C_1v40 and its worst hold slack 0.219 ns at ff_n40C_1v95, timed one corner at a time on the routed design.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - kw_bias
     - 19,586 um^2
   * - kw_mixer
     - 23,057 um^2
   * - kw_if1
     - 27,736 um^2

The three cells take 70,379 um^2, with zero DRC errors in KLayout and Magic and an LVS match (CI, signoff/core.toml). kw_if2, kw_det and kw_slicer are not drawn yet.

.. image:: core_layout.png

Model
-----

The model in model/ is SystemVerilog with real numbers, sampled every 0.5 ns, and runs in Icarus. Each block is one module.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Equation
   * - kw_mixer_m
     - The IF is the carrier's envelope times sin(2 pi 20 MHz t), times the conversion gain, whose dB value is linear in the LO high level between 0.7 VDD and VDD. White noise of the input-referred density over 1/(2 DT) is added ahead of the gain.
   * - kw_ifstage_m
     - An RC high-pass (the coupling), V_LIM tanh(A v / V_LIM) (the pair), and one output pole.
   * - kw_det_m
     - The step is K v^2 / (1 + K v^2 / STEP_MAX), instantaneous on the IF, so a tone of peak a gives K a^2 / 2 while it is small. DET - REF falls from V_TH by the step, half on each output because the pairs share one tail, each through two poles.
   * - kw_slicer_m
     - Past a trip point at HYST from OFFSET, the overdrive is integrated and the output changes T0 after the integral reaches Q, so a step of overdrive v decides in T0 + Q / (v - HYST).

The model holds no mismatch, no supply ripple and no offset step when the LO starts, so those are judged on the transistors alone. The model bench fits the parameters at each corner from block simulations through signoff's netlists: the mixer bench at both LO levels, an AC run of the IF stages in the chain, the ifchain bench at 1 and 3 mV, the noise bench, a detector run at eight tone amplitudes with AC test currents into its first loads, and a slicer run with overdrive steps and slow ramps. The fits are in model/fit.py.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Conversion gain, LO high at VDD (dB)
     - 12.05
     - 11.05
     - 11.73
   * - Conversion gain, LO high at 0.7 VDD (dB)
     - 11.46
     - 10.30
     - 11.78
   * - kw_if1 mid-band gain (dB)
     - 13.76
     - 13.51
     - 13.58
   * - kw_if1 coupling corner (MHz)
     - 1.02
     - 0.85
     - 1.26
   * - kw_if1 output pole (MHz)
     - 94.6
     - 83.4
     - 108.9
   * - kw_if2 mid-band gain (dB)
     - 14.96
     - 14.77
     - 14.73
   * - kw_if2 coupling corner (MHz)
     - 1.22
     - 1.00
     - 1.51
   * - kw_if2 output pole (MHz)
     - 42.0
     - 37.0
     - 49.5
   * - IF limit level V_LIM (mV)
     - 1,483
     - 1,192
     - 1,431
   * - Detector square-law coefficient K (1/V)
     - 8.48
     - 9.77
     - 6.84
   * - Detector saturation STEP_MAX (mV)
     - 984
     - 890
     - 1,174
   * - Threshold step V_TH (mV)
     - 26.5
     - 28.7
     - 23.2
   * - DET poles (MHz)
     - 7.0 and 26.2
     - 5.7 and 20.8
     - 8.7 and 33.4
   * - REF poles (MHz)
     - 6.4 and 26.0
     - 5.3 and 20.6
     - 8.0 and 33.5
   * - Slicer hysteresis HYST (mV)
     - 4.61
     - 3.49
     - 4.16
   * - Slicer offset (mV)
     - -0.007
     - -0.006
     - -0.009
   * - Slicer delay T0 (ns)
     - 6.10
     - 6.92
     - 5.46
   * - Slicer overdrive charge Q (mV ns)
     - 141
     - 196
     - 116
   * - Input-referred noise density (nV/rtHz)
     - 12.10
     - 12.28
     - 13.58

Curves
------

.. image:: plots/conversion_gain.png

Conversion gain against the LO's high level, extracted core (CI mixer).

.. image:: plots/if_response.png

Gain of kw_if1 (extracted) and kw_if2 (schematic) against frequency in the chain, with the model's fit dashed (CI model).

.. image:: plots/detector.png

DET - REF against the peak 20 MHz amplitude at the detector's pins, schematic, with the model (CI model).

.. image:: plots/margin.png

Least slicer margin of the 1011 burst against carrier amplitude, the model at each corner and the transistors with the extracted core (CI model and rx_burst).

.. image:: plots/supply.png

Supply current at each corner, extracted core (CI rx_burst).
