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
     - High during a mark. It is asynchronous to the bit clock and must be sampled through the correlator's synchroniser. Held low while EN is low.
   * - EN
     - digital in
     - Enable, active high, at VDD levels, into about 20 fF. High: the chain runs. Low: every bias branch is off, the beta multiplier's start-up is armed for the next rise, ITH is disconnected inside kw_det so that the host's source carries none, and DOUT is held low. From EN rising, with the LO and ITH starting with it, the chain is ready within the turn-on time below. A host that ties EN high through the supply ramp should wait about 70 us before it relies on a decode at ss (Start-up, below).

kw_corr is the correlator, synthesised from rtl/kw_corr.sv.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 2 MHz bit clock. The correlator's testbench raises it 250 ns into each 500 ns bit.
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
     - Clears wake and the record of a mark. A mark that reaches the record on the clearing edge is kept.
   * - wake
     - out
     - Set on the edge after the last 16 sampled bits first equal addr, when at least one mark has been sampled since reset or clear, and held until clear or reset.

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
     - 0 at the nominal draw, least slicer margin 12.2 mV at one carrier phase; fails in some mismatch draws, which no row runs (Sensitivity)
     - 12.2 mV at one carrier phase
     - CI rx_burst, extracted core
   * - Burst 1011 at 3 mV, every corner, bit errors
     - 0
     - 0, least margin 22.2 mV (ff)
     - 22.2 mV
     - CI rx_burst, extracted core
   * - Burst 1011 at 3 mV, ss, share of 40 mismatch draws decoded
     - 0.95
     - 1.00, least margin 21.1 mV (draw 7)
     - 2 draws
     - CI rx_burst, extracted core
   * - Detector and slicer, ss, share of 40 draws resolved
     - 0.95
     - 1.00, least margin 20.8 mV (draw 7)
     - 2 draws
     - CI detslicer, schematic
   * - Mixer conversion gain at 20 MHz
     - 4 dB or more
     - 10.94 dB (ss) to 12.05 dB (tt)
     - 6.94 dB
     - CI mixer, extracted core
   * - Gain change, LO high level from VDD to 0.7 VDD
     - under 1 dB
     - 0.76 dB (ss)
     - 0.24 dB
     - CI mixer, extracted core
   * - Supply power, tt, LO source excluded
     - 1.0 mW or less
     - 0.686 mW
     - 0.314 mW
     - CI rx_burst, extracted core
   * - Model against transistors, gain from mixer input to kw_if2 output at 20 MHz
     - 1.5 dB or less
     - 0.019 dB (tt), 0.019 dB (ss), 0.023 dB (ff)
     - 1.48 dB
     - CI model at tt and ff, make model-params at ss; model and extracted core
   * - Input-referred noise at 20 MHz, tt (stretch)
     - 12 nV/rtHz or less
     - 12.08 nV/rtHz, missed
     - -0.08 nV/rtHz
     - CI noise, extracted core
   * - Bias settling after a 1 us or 100 us supply ramp
     - 10 us or less
     - 6.26 us (ss, 1 us ramp)
     - 3.7 us
     - CI startup, extracted core
   * - Beta-multiplier return ratio
     - -2 dB or less
     - -4.69 dB (ff)
     - 2.7 dB
     - CI bias_loop, extracted core
   * - Correlator bench around the model, failed checks
     - 0
     - 0 of 1,468
     - 
     - CI logic, model fitted on the extracted core at ss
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
     - 392.2 ns (slow)
     - 392.2 ns
     - CI flow, routed
   * - Hold slack, slow and fast corners, 5% derate
     - 0 ns or more
     - 0.226 ns (fast)
     - 0.226 ns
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
     - missed at ff, open: 0.107 mV/mV (ff, 3 mV mark), 0.097 (ss), 0.089 (tt)
     - -0.007 mV/mV
     - CI det_supply, extracted core
   * - DET - REF settling after the LO starts, no carrier
     - 1 us or less
     - 0 us (DET - REF stays within 1.2 mV)
     - 1 us
     - CI lo_start, extracted core
   * - The same over 40 draws at ss
     - 1 us or less
     - 0.605 us (draw 7)
     - 0.395 us
     - CI lo_start, extracted core
   * - Slicer decision at 10 mV after a 300 mV overload
     - 50 ns or less
     - 37.1 ns (ss)
     - 12.9 ns
     - CI detslicer, schematic
   * - Least carrier that the model decodes, tt
     - 1 mV or less
     - 0.941 mV
     - 0.059 mV
     - CI model, model
   * - Model against transistors, DET - REF at the detector's eight input amplitudes, worst fit error
     - 10% or less
     - 4.11% (ss), 3.81% at tt, 3.22% at ff
     - 5.89%
     - CI model at tt and ff, make model-params at ss; schematic of kw_det
   * - Model against transistors, slicer decision time over its overdrive steps, worst fit error
     - 20% or less
     - 4.17% (tt), 3.72% at ss, 3.70% at ff
     - 15.83%
     - CI model at tt and ff, make model-params at ss; schematic of kw_slicer
   * - Model against transistors, least margin of the 1011 burst at 3 mV, ss
     - within 3 mV
     - 1.09 mV (model 28.48 mV, transistors 27.39 mV)
     - 1.96 mV
     - make model-params (the model bench at ss), extracted core
   * - Committed parameters of the correlator's bench against the fit at ss, worst difference over its tolerance
     - 1 or less
     - about 0, with the file fitted by the same bench
     - 1
     - make model-params (the model bench at ss), extracted core

Sensitivity
-----------

The transistors decode the 1011 burst at 1 mV at tt, at the nominal draw, with a least slicer margin of 12.2 mV, and at 3 mV with 24.9, 27.3 and 22.2 mV at tt, ss and ff (CI rx_burst, extracted core). The margin at 3 mV is set by the space samples, where the slicer input is the threshold step less the residue of the last mark. It no longer grows with the carrier, because the detector's step is then far past the threshold.

At 1 mV and tt the burst fails in some mismatch draws. In those draws the detector's step at 1 mV is small against the draw's slicer offset and hysteresis, the slicer does not trip during a mark, and every mark reads as a space. No row runs 1 mV with mismatch, so no run of the project's own gives a figure for it.

Every slicer margin in this datasheet, of the transistors and of the model, is REF - DET at the clock edges, read at one phase of the carrier. During a mark the square-law detector leaves a ripple at twice the IF, 40 MHz, on REF - DET. Every clock edge falls at the same phase of that ripple, and the phase moves with the carrier's, so the margins move with the carrier's phase. At 1 mV the ripple is a large part of the margin, and the margins at 1 mV (12.2 mV in rx_burst, 11.7 mV in wake, and the model's below) are not the least margin over the carrier's phase.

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
     - 0.941 mV
     - 12.2 mV
     - 26.4 mV
     - 1
     - 0
   * - ss
     - 1.142 mV
     - -1.3 mV
     - 28.5 mV
     - 120
     - 0
   * - ff
     - 1.030 mV
     - 6.6 mV
     - 23.2 mV
     - 41
     - 0

The tt and ff rows come from CI model and the ss row from make model-params, both on the extracted core. At 3 mV and ss the model gives a slicer input of 28.5 mV at 1.25 us, the space sample after the first mark, against 27.3 mV from the transistors (CI rx_burst, extracted core).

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
     - 381 uA
     - 0.686 mW
   * - tt, 1.8 V, 27 C
     - 3 mV
     - 380 uA
     - 0.683 mW
   * - ss, 1.4 V, 0 C
     - 3 mV
     - 286 uA
     - 0.400 mW
   * - ff, 1.8 V, 70 C
     - 3 mV
     - 512 uA
     - 0.922 mW

The figures come from CI rx_burst with the extracted core, averaged from 0.3 to 2.5 us of the record, and include the 17 uA threshold source, which is fed from the supply. The LO source is excluded. The constant-gm currents rise by about half at ff with low resistors, which is why the ff power is higher.

Power-down and turn-on
----------------------

EN selects between two states, and a third, listening, is EN switched by the host's scheduler.

.. list-table::
   :header-rows: 1

   * - State
     - EN
     - Supply current
     - Run
   * - Off
     - low
     - 22 nA at tt, 1.4 nA at ss, 1.42 uA at ff (CI listen, extracted core)
     - CI listen, a millisecond after a window, schematic of kw_if2, kw_det and kw_slicer with the extracted core
   * - On
     - high
     - see Power
     - CI rx_burst
   * - Listening, one window of 6.5 us with no carrier every 7.8 ms
     - switched
     - 0.719 uW at tt, 0.370 uW at ss, 3.46 uW at ff (CI listen, extracted core)
     - CI listen

The off current counts the receiver's supply and the host's threshold mirror, whose output is fed from it; with EN low kw_det's switch leaves 0.17 nA at tt and 19.8 nA at ff of the threshold source flowing. The listening power counts one window of EN high (0.5 us for the host's clocks, 1 us for the scheduler's synchroniser, six turn-on bits and four listen bits), the decay after it, and the rest of a 7.8 ms period at the off current; it does not count the host's LO, its reference current or the scheduler's logic, which is later work. A window costs 5.30 nJ of supply energy at tt, 2.87 nJ at ss and 7.04 nJ at ff (CI listen).

Turn-on: when EN rises, with the LO and ITH starting at the same instant and no carrier, kw_bias's outputs and every tail and gm-pair current are within 2% of their final values and DET - REF is within 2 mV of its quiet value after 2.00 us at tt, 2.53 us at ss and 1.70 us at ff (CI turn_on, extracted core, the worst of two turn-ons, the second after 5 us with EN low). Over the 40 mismatch draws at ss the row is not met: in the CI run, 33 draws took 2.47 to 2.96 us, draws 25, 26, 14, 34, 24 and 9 took 3.08 to 3.36 us, five of them held by the mixer's current and draw 25 by the detector's, and in draw 1 the detector's current was still outside its band at the end of the 3.5 us record; the row is open on signoff/pending. Inside kw_bias a timer of about 1 Mohm and 2.3 pF, held discharged while EN is low and until the beta multiplier runs, keeps FAST high for about 1.8 us at tt after the bias starts: FAST bypasses every gate filter and the mixer's gate resistors, and drives the IF stages' replica nodes and the detector's gate bias from copies at four to eight times their current. For the first part of FAST the bias outputs of the IF stages and the detector carry about 4.5 times their current, and IB_MIX about ten times into nine more copies of the mixer's bias diode, so that the mixer's 12 pF couplers charge without overshoot. FAST falls before the first listen bit, so the filters are back in place while the receiver listens.

A wake after turn-on: with the carrier already on when EN, the LO and ITH rise, the carrier on for ten bit periods from EN, then a space and 1011, two kit flip-flops sample DOUT on the rising and falling edges of a bit clock that starts with EN and rises 400 ns into each bit. At 3 mV every corner decoded every sample after the turn-on bits with no error, with a least slicer margin of 24.5 mV at tt, 26.3 mV at ss and 21.8 mV at ff; at 1 mV at tt, at the nominal draw, with 11.7 mV at one carrier phase (CI wake, extracted core; Sensitivity above).

Start-up
--------

With EN tied high, the bias settles within 6.26 us (ss, 1 us ramp) after the supply ramp, without a reset (CI startup, extracted core). The turn-on timer is held while the start-up node is high, but at ss and ff a fast ramp first leaves the beta multiplier in a state of nearly no current in which the start-up has already released, so the timer runs out before the bias starts and the IF stages then settle through their 10 us filters. After a 1 us ramp with EN tied high, the IF stages' currents are within 2% of their final values after 3.2 us at tt, 63.5 us at ss and 44.6 us at ff, and DET - REF is within 2 mV of its quiet value after 3.7, 51.2 and 36.0 us (make powerup, extracted core, run once outside CI). A host that ties EN high should therefore power the receiver about 70 us before it relies on a decode; a host that takes EN low and then high once the supply is up gets the turn-on above. The causes and the changes tried are in doc/failures.rst.

The LO must run before a burst. When it starts, the mixer's output offset steps onto the AC-coupled chain, and DET - REF is back within 2 mV of its final value 0.606 us later at most (40 draws at ss, CI lo_start, extracted core). The benches run the LO for 1 us before the record.

The correlator's reset is asserted at once and released on the second rising edge of clk after rst_n rises. Its bit record is then clear, and wake is low until a mark has been sampled.

Correlator timing
-----------------

The bit clock rises at mid-bit, 250 ns into each 500 ns bit, counted from the start of the bit's envelope edge at RFP and RFN, as in the correlator's testbench. The bit of period n is taken by the first synchronising flip-flop on the rising edge of clk in that period. It reaches the 16-bit record two edges later, and wake rises on the third edge, 1.5 us after the address's last bit was sampled. clear acts on the edge at which it is sampled. addr and clear are constrained as synchronous inputs with up to 100 ns of input delay.

A match beats clear only on the edge where it first holds, which is the edge that sets wake. A clear on that edge leaves wake set. A clear on any later edge ends wake even if the record still equals addr, and wake is set again only when the record stops matching and then matches anew. The mark that reaches the record on the clearing edge counts as a mark after the clear.

An address matches wherever its 16 bits appear in the keyed stream, including bursts for other patches. With a carrier preamble, every burst holds at least 16 marks and ends with a mark followed by silence, so three addresses match every burst and can never be used:

- 16'hFFFF, inside the preamble, before any address is sent.
- 16'h8000, 15 bits after the last mark of the burst.
- 16'h0000, 16 bits after the last mark of the burst.

If one space separates the preamble from the address, 16'hFFFE matches every burst as well.

The correlator went through the stock OpenROAD flow on sky130hd (flow/run.sh, signoff sim flow). It has 113 cells, 23 of them flip-flops, in 1,146 um^2 of cells on a 2,178 um^2 die, with no routing violation. With the 5% derate its worst setup slack is 392.2 ns at ss_100C_1v40 and its worst hold slack 0.226 ns at ff_n40C_1v95, timed one corner at a time on the routed design. The worst setup path runs from addr[2] to the matched register. Its slack is the 500 ns period less the 100 ns input delay of the constraints and 8.8 ns of path, plus the clock's insertion delay of 1.05 ns at the capturing flip-flop, less a setup time of 0.03 ns. Of the 8.8 ns, 7.1 ns are four delay gates that the flow put on the path to meet hold at the fast corner, and 1.7 ns are the input buffer and three gates of logic, so the slack shows the constraint rather than the logic.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - kw_bias
     - 29,838 um^2
   * - kw_mixer
     - 24,172 um^2
   * - kw_if1
     - 43,612 um^2

The three cells take 97,622 um^2, with zero DRC errors in KLayout and Magic and an LVS match (CI, signoff/core.toml). kw_if2, kw_det and kw_slicer are not drawn yet.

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

The model holds no mismatch, no supply ripple and no offset step when the LO starts, so those are judged on the transistors alone. The model bench fits the parameters at each corner from block simulations through signoff's netlists: the mixer bench at both LO levels, an AC run of the IF stages in the chain, the ifchain bench at 1 and 3 mV, the noise bench, a detector run at eight amplitudes (no tone and seven tones) with AC test currents into its first loads, and a slicer run with overdrive steps and slow ramps. The detector run is driven like kw_if2's output and the slicer run sits at the detector's quiet common mode, with the source resistance and common mode that the ifchain bench measures at the same corner. The fits are in model/fit.py.

The bench also compares the model with the transistors beyond the gain at 20 MHz. The detector's fit error is the worst relative difference between the fitted step and the simulated DET - REF over the seven tones, and the slicer's is the worst relative difference between T0 + Q / (v - HYST) and each simulated rise and fall time over the three overdrive steps. At ss the bench also runs the 1011 burst at 3 mV on the transistors (benches/rx_burst.sp, EN tied to the supply) beside the model's, and compares the two least margins.

The correlator's testbench reads model/parameters_ss.txt, which `make model-params` writes from the model bench at ss. The committed file is fitted on the schematics (`make model-params SIM_OPTIONS=--schematic`), because the drawn kw_bias does not carry EN and FAST yet, and its sensitivity edge is 0.942 mV. The ss column of the table below is the extracted core's. With the circuits as they were before EN and FAST, a fit on the schematics differed from it by 11.3 tolerances, mostly in kw_if1's output pole (107.7 against 83.4 MHz), in kw_mixer's conversion gain (about 1 dB more) and in the noise density (11.1 against 12.3 nV/rtHz), while EN and FAST moved the fit on the schematics by at most 1.2 tolerances (V_LIM 2.4% lower, and the sensitivity edge). The file must therefore be fitted again from the extracted core once the drawn cells carry the new pins. At ss the model bench compares every committed parameter with its own fit, against a tolerance of 2% for gains (as linear ratios), corners, poles, coefficients, levels, times, the noise density and the sensitivity edge, and of 0.2 mV for the slicer's hysteresis and offset, which sit near zero. The row takes the worst difference over its tolerance, and the bench names that parameter. When the row is missed, `make model-params` must be run and its file committed.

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
