Error budget
============

This budget follows a 3 mV carrier at the mixer input, at ss (1.4 V, 0 C, high resistors and capacitors), through the chain to the slicer, which is the main figure of the specification. Each figure names its run and says whether it comes from the model, the schematic or the extracted layout. "CI" is the run of `.ci/run` recorded in the README, whose model bench fits the model at ss from the same netlists.

Signal path
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Stage
     - Gain at 20 MHz
     - Signal
     - Run, netlist
   * - Carrier at RFP/RFN
     - 
     - 3.00 mV peak
     - CI ifchain within the model bench, read as the 400 MHz component
   * - kw_mixer, conversion
     - 10.94 dB
     - 10.7 mV
     - CI mixer, extracted
   * - kw_if1
     - 13.26 dB
     - 49.3 mV
     - CI model bench AC in the chain, extracted
   * - kw_if2, loaded by kw_det
     - 13.65 dB
     - 237 mV linear
     - CI model bench AC in the chain, schematic
   * - At the detector's pins
     - 37.93 dB in all at 1 mV
     - 234.1 mV
     - CI ifchain within the model bench, extracted core

The three stage gains add to 37.96 dB, against 37.93 dB for the whole chain at 1 mV, and kw_if2 compresses the 3 mV tone by 1.3%.

The detector's step at 234 mV is 194 mV, read between its points at 230 and 348 mV (CI model bench, detector run, schematic), so DET - REF moves from +28.7 mV to about -166 mV in a mark. The model's fit of the square law and its saturation is within 4.1% of the simulated steps at ss, and its largest error (13 mV) lies in this part of the curve.

Space samples
-------------

The space samples set the margin. With no carrier the slicer input (REF - DET) sits at minus the threshold step, and a space is read correctly while it stays below the slicer's falling trip point.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Term
     - mV
     - Run, netlist
   * - Threshold step, I_TH R_D, nominal
     - 28.7
     - CI model bench, detector run, schematic
   * - Residue of the mark at the space sample 250 ns after it
     - -1.3
     - CI rx_burst at ss (27.4 mV at 1.25 us), extracted core
   * - Supply ripple of 20 mV, 100 kHz to 10 MHz, no carrier (0.047 mV/mV)
     - -0.9
     - CI det_supply, extracted core
   * - Detector, replica, loads and ITH mirror, 3 sigma over 40 draws (sigma 2.17 mV)
     - -6.5
     - CI detslicer, quiet DET - REF, schematic
   * - Slicer falling trip point, mean over 40 draws (hysteresis and offset)
     - -5.1
     - make slicer-mismatch, 5 mV/us triangle, schematic
   * - Offsets, 3 sigma of the detector's 2.17 mV and the slicer trip point's 2.97 mV together (sigma 3.68 mV)
     - -11.0
     - CI detslicer and make slicer-mismatch, schematic
   * - Margin left
     - 10.4
     - 

The slicer's trip points are read from a triangle of 5 mV/us, so they include the slicer's lag on that ramp, about 1.4 mV by the model's decision law. The model's static hysteresis at ss is 3.5 mV (CI model bench, slicer run, schematic). The worst single draw of the slicer falls at -10.9 mV and the worst of the detector sits at 24.9 mV, so even those two together would leave about 12 mV after the residue and the ripple.

The 40 draws of the whole receiver at ss (CI rx_burst, extracted core) give a least slicer-input margin of 21.1 mV (draw 7), against a mean of 27.3 mV and a sigma of 2.99 mV, in line with the detector's spread above. Every draw decoded.

Mark samples
------------

In a mark the slicer input is about +166 mV, the detector's step less the threshold step, which leaves about 150 mV past the rising trip point after its mean of 5.5 mV and 3 sigma of offsets. The mark is not the limit at 3 mV. It becomes the limit near 1 mV, where the step is only about 40 mV at tt, and the model puts the edge of decoding at 0.93 mV at tt and 1.09 mV at ss (CI model bench, model).

Timing
------

The detector's outputs have two poles each, at 5.7 and 20.8 MHz at ss (CI model bench, AC test current into the first load, schematic). A mark starts 250 ns before its sample. The slicer decides in 37.1 ns at 10 mV of overdrive after a 300 mV overload at ss (CI detslicer, schematic), and its output falls 101 ns after the end of a mark, 139 ns before the next space sample. Over the 40 draws the decision at 10 mV takes up to 146 ns, and in 2 draws the slicer does not trip on the rising 10 mV step because offset and hysteresis exceed it (CI detslicer, schematic). At 3 mV the overdrive in a mark is over 100 mV, and the model's decision time at that overdrive is T0 + Q / v, under 10 ns at ss.

Noise
-----

The input-referred noise is 12.31 nV/rtHz at ss and 12.08 nV/rtHz at tt (make model-params and CI noise, extracted core, an estimate from .noise with the quad held). Over the IF stages' bandwidth of about 40 MHz it is about 0.08 mV rms at the input, against the 3 mV carrier. The model with this noise added made no wrong sample of 200 at 3 mV at ss, and 117 of 200 at 1 mV, which is below the model's noiseless edge at ss (CI model bench, model).

Turn-on
-------

The turn-on row allows 3 us from EN rising until every current of the chain is within 2% of its final value and DET - REF within 2 mV of its quiet value, with the LO and ITH starting with EN and no carrier. At ss, extracted core, the second turn-on after 5 us with EN low spends it as below (CI turn_on at ss, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - Event
     - us from EN
     - Run, netlist
   * - kw_bias's outputs within 2% (IB_SLC, which takes no boost)
     - 0.50
     - CI turn_on at ss, extracted core
   * - The boost of the IF stages' and the detector's bias ends
     - about 0.8
     - kw_bias's timer at 0.35 of R; bias_enable prints the mixer's boost only
   * - IB_IF1, IB_IF2 and IB_DET within 2%, after the boost
     - 0.94
     - CI turn_on at ss, extracted core
   * - IB_MIX within 2%, after the mixer's longer boost
     - 1.73
     - CI turn_on at ss, extracted core
   * - FAST falls, filters back in place
     - 2.19
     - CI bias_enable at ss, extracted kw_bias
   * - The mixer's, IF stages' and detector's supply currents within 2%
     - 2.31 (kw_slicer's, the last; kw_if1's 2.28)
     - CI turn_on at ss, extracted core
   * - DET - REF within 2 mV of its quiet value
     - 2.53
     - CI turn_on at ss, extracted core
   * - Left of the 3 us row
     - 0.47
     - 

What is left when FAST falls is held by the 1 Mohm and 10 pF gate filters for about 10 us, so every current must already be within its band when FAST falls: 1.6 mV left on an IF stage's tail gate is 3% of its current. The overshoot of that gate after the boost decays with about 0.27 us, and the boost's end was placed so that five of those time constants pass before FAST falls at ss (doc/failures.rst). The same holds for each block's fast copy against its own bias, which mismatch moves: in the CI run, 33 of the 40 draws at ss took 2.47 to 2.96 us, six took 3.08 to 3.36 us, five of them held by the mixer's current, and in draw 1 the detector's current was still outside its band at the end of the 3.5 us record, which is why the mismatch row is open on signoff/pending.
