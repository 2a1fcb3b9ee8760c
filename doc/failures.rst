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

IF gain followed the corner
---------------------------

Biased from kw_bias and loaded by kw_det, the small-signal gain from the mixer input to kw_if2's output at 20 MHz and 1 mV was 40.5 dB at tt, 38.4 dB at ss and 41.5 dB at ff (ifchain, schematic), a spread of 3.2 dB. The two IF stages alone moved 2.4 dB, because their nfet_01v8 pairs at L 0.5 um and 0.78 uA/um did not copy kw_bias's lvt unit device (2/1 at 2.5 uA/um), so their gm did not follow 1/R_B. The pairs are now nfet_01v8_lvt of L 1 um at the unit's density (W 14 um, seven units a side) on 70 uA tails, later cascoded (see below). gm times RL of kw_if1 is then 6.77, 6.67 and 6.72 at tt, ss and ff, and the two stages give 27.2, 26.7 and 27.2 dB at 20 MHz (AC analysis of kw_ifamp into kw_det from kw_bias, schematic). The chain then reads 40.0 dB at tt, 38.6 dB at ss and 39.8 dB at ff, a spread of 1.3 dB. With the cascoded stages of the next section, kw_if2's 16 kohm loads and the final kw_det it reads 40.8, 39.4 and 40.6 dB on the schematic, a spread of 1.4 dB, and 39.6, 37.9 and 39.2 dB with the extracted core, a spread of 1.7 dB (ifchain). The extracted mixer carries most of the difference (mixer_gain 12.06, 11.06 and 11.73 dB in CI).

The rest is the mixer, 0.8 dB lower at ss than at tt. Its gm pair runs in weak inversion at 0.35 uA/um and has no tail, so its current follows its drain voltage, which the LO's high level sets. At ss and 1.8 V the mixer gives 12.76 dB against 12.89 dB at tt, and at tt and 1.4 V it gives 12.29 dB, so the deficit is the 1.4 V supply of the ss corner (mixer bench with kw_bias, schematic). Two resizings of the gm pair were simulated and dropped. With the pair at the unit's density (a 2/1 diode, W 24 um a side) the spread stayed at 0.78 dB and the gain fell by 2.7 dB at 30% more current. With diode fingers of 6 and 9 um (the pair nine of them) the spread was 0.79 and 0.83 dB. A pole capacitor a sixteenth the size moved the spread by 0.1 dB only.

Detector reference followed the supply
--------------------------------------

The detector gates are AC-coupled from kw_if2's outputs, whose common mode follows VDD through the load resistors, while the replica gates followed the supply only through their 300 kohm links. With 20 mV of ripple on VDD and no carrier, DET - REF moved by 2.6 to 4.7 mV per mV between 100 kHz and 10 MHz (det_supply, schematic), against 0.1 mV/mV. The fix took four attempts:

- Couplers from kw_if2's outputs onto the replica gates gave MID the same common mode, but loaded kw_if2's output with the series pair of couplers and cost the IF signal. Dropped.
- Giving MID a copy of kw_if2's load network with separate tails left 1.33 mV/mV, because the ripple on the detector's common source reached the two pairs through different body and junction terms.
- The detector and replica pairs now share one tail and sit in one isolated p-well tied to the common source, and MID is coupled through 2 pF from each of two copies of kw_if2's load. This gave 0.099, 0.126 and 0.085 mV/mV with no carrier and 0.154, 0.217 and 0.091 mV/mV with a 3 mV mark at tt, ss and ff. The mark step itself moved with the supply. With the mixer's load copies on a clean supply the mark figure at ss fell from 0.124 to 0.029 mV/mV, so the cause was kw_if1. Its input common mode follows VDD through the mixer's loads, and its tail, 100 mV above Vdsat at ss, passed that ripple to the tail current and so to gm. Filtering kw_if1's tail gate alone gave 0.115, and filtering the detector's tail gate made the mark figure worse (0.197 at 300 kHz, ss).
- Both IF stages now have a cascoded tail with a filtered gate, and the cascode's gate is a filtered copy of the replica node. The pair's gates are lifted 0.3 V above it, because a lift of 0.2 V left the cascode 31 mV above Vdsat at ss. Each of MID's load copies also carries about 20 fF for the drain capacitance on kw_if2's output, without which MID followed ripple above 3 MHz more closely than the detector gates. The figure is now 0.061, 0.082 and 0.083 mV/mV at tt, ss and ff, each the worse of no carrier and a mark (det_supply, schematic).

The isolated p-well's junction to deep n-well is a 0.24 pF capacitor from the common source to VDD in the schematic. The kit's pw2dn diode model gave spurious current spikes in ngspice transient runs of the detector, so its capacitance at the bias (about 800 um^2 of well) stands in for it.

Slicer decision time
--------------------

After a 300 mV overload, the first slicer took 140 ns at ss to decide at 10 mV of overdrive, against 50 ns (detslicer, schematic). The overloaded side of the first stage sits at VDD, and the small difference current left 5 mV past the trip point had to charge the large capacitance of nodes A and B. The tail is now 20 uA, and the diode loads, cross-coupled pair and second-stage copies are short (L 0.75 um, W 6 and 7.5 um), which gives 32 ns at tt, 37 ns at ss and 25 ns at ff. The input pair keeps its 40 um^2 at W 20 um, L 2 um. The cost is in mismatch. Over the 40 draws at ss (CI, detslicer) the decision time is within 50 ns in 23 draws and 50.6 to 146 ns in 15, and in 2 draws the slicer does not trip on the rising 10 mV step at all because the draw's offset and hysteresis exceed it, against 107 to 200 ns in every draw for the old slicer. The offset sigma rose from 0.83 to 1.6 mV and the hysteresis sigma from 0.9 to 1.9 mV (16 draws). A clamp between A and B gained only 3 ns and was dropped.

Core row held to the schematic
------------------------------

With kw_bias listed in signoff/core.toml with no layout, the mixer_gain row of the core stayed on the schematic, because the mixer bench holds kw_bias and signoff judges a row on the extracted netlist only when every cell of its bench is drawn. kw_bias is now drawn in layout/core.py with the other two cells.

Layout rule and connectivity slips
----------------------------------

The first drawings of the core failed DRC or LVS in four places, each mended in layout/core.py:

- The patch that ties a dummy's gate to its source on the L 0.15 um switches came within 0.05 um of the drain (met1.2). It is now kept 0.14 um from the drain.
- The two mixer pole capacitors were meant to share a VSS bottom plate, but their met3 plates were 1.0 um apart, so LVS found one open. They are now placed 0.9 um apart, so the plates overlap.
- A 2 x 2 via2 landing in the lower coupler's lane left 0.1 um notches between pads (met2.2). A solid 1 um met2 pad now covers the cuts.
- In kw_bias, the middle of each 32 um PMOS finger was more than 15 um from the n-tap ring (LU.3, 28 errors in Magic). n-tap strips now stand between pairs of devices in the mirror row.

Mixer gain lost in the wiring
-----------------------------

The extracted mixer gives about 1 dB less than its schematic (11.9 dB against 12.9 dB at tt, first signoff run of signoff/core.toml). Deleting groups of wiring capacitors from the extracted decks showed that the quad's common-source nodes csp and csn carry about 0.8 dB of it, with only about 150 fF, and the output nodes 0.24 dB. Placing VSS between the CSP and CSN trunks and moving them next to the devices recovered 0.15 dB (12.07 dB at tt). The rest sits in the fingers' own strips and the met2 rails to the quad, and was left. The resistors drawn in two halves each add one end resistance, which raises the mixer's loads by 3.7% and the kw_if1 loads by 1.9%.

Noise bench on the extracted core
---------------------------------

The noise bench checked that poly resistors make noise by reading the share of the mixer's load devices by name. With the core extracted the devices are renumbered, so the figure failed to parse. The bench now runs a second noise analysis on a lone copy of the mixer's load, whose density must be within a factor of 2 of the thermal noise of 7.5 kohm, or the estimate is voided.

Gate trunks out of balance in kw_if1
------------------------------------

In the first CI run with the cascoded kw_if1 drawn, det_supply read 0.097 mV/mV with a mark at 10 MHz at tt, against 0.024 mV/mV with kw_if1's schematic in the same deck. Deleting groups of extracted capacitors from copies of that deck placed the cause on the gate nodes. The GATEP trunk ran beside the VSS trunk and carried 38.2 fF to VSS against 27.5 fF on GATEN, so the supply ripple on the input common mode, which passes the couplers above 1.5 MHz, reached the pair as a differential signal. At 10 MHz, half the IF, that signal beats with the carrier onto the detector's output. The gate trunks now stand three pitches clear of VSS and run over the same length, which gives 30.2 and 28.7 fF, and the figure at 10 MHz fell to 0.028 mV/mV.

Supply ripple with the extracted core
-------------------------------------

With the extracted core the mark figure of det_supply at ss rose to 0.100 mV/mV at 300 kHz, at the limit (signoff sim, 600 kohm detector gate bias). Three changes were simulated:

- Biasing the detector gates through 60k instead of 600k raised their coupling corner to 1.6 MHz and cut the common-mode ripple on the detector's common source, which a mark splits unevenly through the tail's output conductance. The worst figure fell to 0.058 mV/mV, but kw_if2 then drove a heavier load at 20 MHz and the 1 mV burst at tt failed with 3 bit errors.
- A longer detector tail (L from 4 to 16 um at the same W/L) moved the figure between 0.043 and 0.164 mV/mV at ss with no trend, following the model's length bins, and was dropped.
- The detector gates are now biased through 150k (input corner near 0.9 MHz), and kw_if2's loads were raised from 14 to 16 kohm to win back the gain. The worst figure is 0.088 mV/mV (ff, mark) and the 1 mV burst at tt keeps 13.2 mV of margin, against 8.9 mV in the CI run before these changes (signoff sim, extracted core).

Burst level read from its peak
------------------------------

rx_burst printed vin_meas_mv as the peak of the differential input over the first mark. With the extracted mixer it read 1.126 mV for a 1 mV burst, because the peak includes the LO's kickback through the quad and the gm pair. The level itself was right, since the source is set from an AC analysis at 400 MHz. The deck now reads the 400 MHz component over the mark, which gives 1.000 mV at tt.

Start-up fault hidden by the drawn bias
---------------------------------------

Once kw_bias was drawn, every bench of signoff/receiver.toml simulated its extracted netlist, and the planted fault startup_never_injects, which patched only circuits/kw_bias.spice, no longer changed what was simulated. The faults check failed in CI because bias_startup still passed. The patch now moves the start-up device's drain in layout/core.py as well, and the fault rebuilds the layout before its run.

Bench errors
------------

Several decks failed before they measured anything: vectors read after a second analysis had replaced the plot, a save placed after .noise, the scalar onoise taken as a density, a test source with its phase reversed, a DC sweep of a latch that lost its state at every point (the trip points are now read from a slow transient triangle), vectors of rx_burst that were not saved before they were measured, and a comparison written with > in a let line, which ngspice reads as a redirection (the decks use gt and lt).

The first benches of the blocks fed IBIAS from ideal 5 uA sources, while kw_bias gives 3.92 uA at ss and 6.80 uA at ff, 1.4 V, so every block figure held at 5 uA only. With kw_bias, the mixer's gain at ss is 12.06 dB, against 13.6 dB from the ideal source. The IF bench loaded kw_if2 with a copy of a detector input, and its loaded output was then used as an open-circuit source behind the detector. Every block bench now takes its bias from kw_bias and loads each block with its real next stage, and detslicer takes kw_if2's Thevenin equivalent from ifchain. rx_burst's calibration ran `ac lin 1 {frf} {frf}` inside .control, where braces are not expanded, and the threshold source was fed from ground, outside the measured supply.

Detector saturation in the model
--------------------------------

The first model of the detector saturated its square law as STEP_MAX tanh(K v^2 / STEP_MAX), with K from the smallest tone and STEP_MAX from the largest. Between 150 and 350 mV at the pins it put the step 12 to 19% above the simulated one at ss, and the 3 mV burst reaches the pins at 234 mV. The form K v^2 / (1 + K v^2 / STEP_MAX), fitted at the same two points, is within 4.1% of every simulated step at ss (model bench, detector run, schematic).

Slicer hysteresis from the overdrive steps
------------------------------------------

Fitting the decision law T0 + Q / (v - HYST) to the three overdrive steps alone gave a hysteresis of 2.2 mV at ss, well under the design's 5 mV, because the law is not exact after an overload. The slicer run now adds two ramps of 10 mV/us, whose trip points lag the true ones by sqrt(2 Q r) + r T0 under the same law. HYST is found from the ramps with T0 and Q from the steps, and is 3.5 mV at ss (model bench, slicer run, schematic).

Model noise in its gain and margins
-----------------------------------

The first model bench ran its gain and margin records with the input-referred noise switched on, so the printed gain error and sensitivity carried one draw of the model's noise. At tt the gain error read 0.220 dB and the sensitivity 0.938 mV. These records now run noiseless, as the transistor benches do, which gives 0.017 dB and 0.958 mV at tt (signoff sim, model), and the noise is counted apart over 40 bursts at 1 and 3 mV.

Model slicer restarted by the detector's ripple
-----------------------------------------------

The first slicer model cleared its overdrive integral whenever the overdrive went negative. Near the edge of decoding, the detector's 40 MHz ripple swings DET - REF across the trip point every cycle, so the integral could not build up on a small mean overdrive. The integral now falls with negative overdrive and stops at zero. The steps and ramps that the fit uses are monotonic, so the fitted parameters did not change, and the sensitivity moved from 0.958 to 0.931 mV at tt and from 1.068 to 1.016 mV at ff (make model). A 1 mV burst at ff is still missed, because the mean of DET - REF in a mark stays close to the trip point there.

CI over its 30 minutes
----------------------

The first whole CI run with the model bench, the correlator's bench and its flow took 30 min 37 s. The receiver's rows took 1,706 s on 8 cores and its faults 103 s, most of them the model bench run once for the kw_if2 fault with its six decks in series. The model bench now runs its decks side by side, the core's configuration runs beside the receiver's, and lo_start uses a 50 ps step cap. At 50 ps lo_start gave the same settling time as at 25 ps (0.6109 us in the slowest draw at ss, and 0 at tt and ss), with its final values within 0.02 mV, in about 60% of the time (ngspice on copies of the CI decks).

With the power-down and turn-on work the CI run took 2 h 5 min, against the aim of 30 minutes (the README's Run time). rx_burst's 44 runs took 20,954 s of ngspice time against 7,098 s before: the fast copies, the power-down switches and the extracted timer made each run about three times as long, and the turn-on and wake benches added 13,296 and 4,167 s. Every row and every draw stays in CI.

The next whole run, on the same design with documents changed, did not finish within the 7,200 s that a landing allows, where the run before had taken 7,004 s there. Cause: ngspice time alone, with rx_burst and wake stepping at 25 ps, and the longest single runs, the wake transients and the two turn-ons at each corner, started last, because signoff starts the runs in the order of the rows and theirs were the last rows. Fix: rx_burst and wake now step at 50 ps, as lo_start and turn_on do. On copies of the CI decks, 50 ps gave the least margin within 0.05 mV of 25 ps (12.334 against 12.361 mV at tt and 1 mV, 27.388 against 27.440 mV at ss, 22.216 against 22.256 mV at ff and 21.136 against 21.188 mV in draw 7 at ss, all at 3 mV), the same bits and the supply power within 0.01%, in 63% of the Newton iterations at tt; 100 ps moved the margin at tt and 1 mV by 0.17 mV for 47% and was not taken. wake at tt and 1 mV read the same bits and a least margin of 11.824 mV at 50 ps against 11.825 mV at 25 ps, in 61% of the Newton iterations. The turn-on and wake rows now come first among the project's own rows, so that the short runs of the mismatch draws fill the end of the run, and the turn_on and wake benches may run for 60 minutes: on a host that ran ngspice two to three times as slowly, the two turn-ons at tt and the wake runs passed the default 30 minutes. That is a run's time-out, not a limit. In the CI run after the change, every one of rx_burst's 44 runs read the same bits as at 25 ps, with the least margins 0.02 to 0.13 mV lower, in 60% of the Newton iterations (10.1 million against 16.8 million). The figures of make crossings in the README and doc/design_review.rst were read at 25 ps, before the change. That run took 3 h 33 min on a host that ran ngspice about three times as slowly as the host of the 2 h 5 min run (the two turn-ons at ff took 3,578 s against 1,147 s), so it tells the run's ngspice time, not the landing's wall time (the README's Run time).

The run after that change did not finish within the 7,200 s either. Cause: the change cut about a tenth of the ngspice time, while the same work had taken 7,004 s in one landing and more than 7,200 s in the next, so the landing's time varies by more than that cut; the 50 ps cap still bound the step through most of turn_on's and lo_start's records, including turn_on's 5 us with EN low, where the LO is stopped. Fix: turn_on and lo_start, which carry no carrier and read their figures through 20 ns low-passes or a 2 mV band, now leave the step to the truncation error under a 1 ns cap, and rx_burst and wake step under a 100 ps cap. On copies of the CI decks (ngspice, extracted core), 1 ns read the turn-on within 0.005 us of 50 ps (1.699 against 1.704 us at ff, 3.365 against 3.370 us in draw 9 at ss, 3.077 us in draw 25 at both, and no value in draw 1 at both) and the quiet DET - REF within 0.04 mV, and lo_start's settling within 0.0003 us (0.6055 against 0.6052 us in draw 7 at ss, its slowest), in 40 to 43% of the time points. At 100 ps rx_burst read the same bits as at 50 ps, least margins 0.15 mV lower at tt and 1 mV (12.188 against 12.334 mV), 0.04 mV at ff and 0.08 mV in draw 1 at ss at 3 mV, and the supply power within 0.01%, in 72 to 77% of the Newton iterations; wake read the same bits and margins 0.11 mV (tt, 1 mV) and 0.01 mV (ff, 3 mV) lower, in 68 to 71%. Three other changes were simulated and not taken: a 1 ns cap on rx_burst and wake, which moved the least margin at tt and 1 mV by 2.1 and 1.7 mV; KLU, which cut rx_burst's time by 13% with the same figures in draw 1 at ss but gave turn_on's operating point with EN high a supply current of 24 uA in kw_if1 against 55 uA, so that the IF currents never reached their final values in that draw; and ngspice's device bypass (bypass=1), which gave turn_on no settled figure in the same draw. detslicer keeps its 0.2 ns cap: at 0.5 and 1 ns its least margin at ss moved by -0.62 and +0.35 mV, at 1 ns six draws at ss (7, 8, 9, 18, 22 and 39) read margins 0.25 to 0.44 mV higher and the time left after a mark's release 1.5 to 3.4 ns longer, all in the optimistic direction, and the documents quote those figures. In the CI run after the change (the README's Run time), every row gave the same verdict as in the run before; rx_burst's 44 runs read the same bits with least margins 0.02 to 0.19 mV lower, and turn_on's draws the same six draws past 3 us and no value in draw 1. That run took 1 h 11 min on a host that ran ngspice about twice as fast that day (detslicer, unchanged, took 6,195 s against 12,641 s), and at one speed its ngspice time was about 65% of the run before. The landing's own time was not measured here.


A floating FAST net stopped the operating point
-----------------------------------------------

When the FAST port was first added, before its timer was built, the net was left open in kw_rx. ngspice's operating point then failed to converge, and, as a failed operating point does, the transient went on from a transient one without a word, so lo_start at tt ran from a wrong state. kw_bias held FAST low through a minimum NMOS until the timer was built, and lo_start at tt gave 0 us and 26.48 mV again, its figures before the port (signoff sim, schematic).

An LO edge on an envelope corner stopped the wake bench
-------------------------------------------------------

The first wake bench started its LO pulses at the instant EN rose, where the carrier's envelope also had a corner, and ngspice stopped with "timestep too small" at tt. The LO pulses now start 0.3 ns after EN, and the run decoded without error at 3 mV (signoff sim, wake, schematic).

The IF stages' tails stayed on after EN fell
--------------------------------------------

With FAST low while EN was low, the IF stages' tail and cascode gates kept their charge on 10 pF behind 1 Mohm when kw_bias pulled their bias to VSS, and the chain still drew 37 uA from the supply 4 us after EN fell (turn_on at tt, the second turn-on's off period). FAST is now high whenever EN is low, so every filtered gate follows its bias node to VSS, and the reading fell to 0.55 uA, the rest being the charge of the gates decaying through their diodes. A millisecond after a window the supply current is 21 nA at tt (listen).

The mixer's couplers were short of charge at ss
-----------------------------------------------

The first timer boosted every bias output about 4.5 times for its first 0.7 us. The mixer's two 12 pF couplers and its gm pair take about 13 pC at ss, and with that boost the gm pair's current was within 2% of its final value only 5.3 us after EN (signoff sim, turn_on at ss, schematic), while at tt the boost pushed IB_MIX above its final voltage. Nine copies of the mixer's bias diode now join IB_MIX while its boost of about nine times runs, so the node heads for its final voltage at ten times the rate, and the mixer's boost has a branch of its own that ends later, at a second tap of the timer. The mixer then settled in 1.54 to 1.56 us at ss (signoff sim, turn_on at ss, schematic).

The IF stages' gate bias lagged after FAST at ss
------------------------------------------------

After the mixer was mended, the IF stages' currents still fell by about a quarter when FAST ended at ss and took microseconds to come back, and DET - REF swung by more than 100 mV meanwhile. Their pair's gate bias node cmh sits on a 5 pF bypass that only the stage's own 2.5 uA mirror charged, so it was still low when FAST ended and held the pair's source, and the cascoded tail with it, near triode. FAST now also ties cmh to the eight-times copy's lift node. With a 2.6 pF timer the turn-on was then 2.51 us at ss for the first turn-on and 3.37 us for the second, after 5 us with EN low, where kw_if2's current was the last to settle (signoff sim, turn_on at ss, schematic).

Three further attempts did not shorten the second turn-on at ss, each run through signoff sim on the turn-on bench at ss on the schematic. A transmission gate on the copies' gates in place of the switch in their sources, which an operating point showed to be 21 mV off the stage's replica at ss, left the IF stages' currents 2 to 3% high when FAST ended, and they never settled in the record. Three copies of the IF stages' input diode on IB_IF1 and IB_IF2 during the boost, to stop the tail gates' overshoot, slowed the copies' mirrors and gave 6 us (never) and 3.83 us. Two minimum inverters after each timer inverter, which the drawn cell needs, gave 2.53 and 3.75 us with the source switch. The second turn-on at ss stays open on signoff/pending with its figure from CI. What holds it is kw_if2's replica nodes, which the 5 us off period leaves partly charged through their diodes, so that the boost takes them further above their final value than from a discharged start.

Design copies run without the kit's compatibility mode
-------------------------------------------------------

While the turn-on was being designed, copies of the turn-on deck were run in plain ngspice to dump waveforms. They ran without the start-up file that signoff writes, whose `set ngbehavior=hsa` the kit's models need, and gave IF currents 5% away from signoff's for the same netlist (56.8 against 54.2 uA at ss). Every figure in these notes and in the documents comes from signoff's runs; the copies now run with signoff's start-up file.

The timer's wiring in the drawn kw_bias
---------------------------------------

The first drawn timer made FAST 17% longer than the schematic's at tt and 32% at ss (bias_enable, extracted kw_bias), because each timer inverter's weak 0.42/8 nfet pulled its output's trunk of about 33 fF through a slow input ramp. Two minimum inverters beside each timer inverter now drive the trunks, which brought the excess to 12% at tt and 16% at ss, and the timer capacitor went from 2.6 to 2.3 pF so that FAST in the drawn cell is about as long as the schematic was designed for.

The beta multiplier's restart in the drawn kw_bias
--------------------------------------------------

With the drawn kw_bias, IB_SLC took 1.21 us at ss to come back within 2% after EN had been low for 5 us, against 0.29 us on the schematic (signoff sim, bias_enable at ss, extracted and schematic). Waveforms of a copy of the bench, run with signoff's start-up file, showed two causes. The end of the boost kicked pbias by about 3 mV through 4 fF of wiring to boostb and 4 fF to pboost, rails that ran beside pbias's; pbias's rails now lie between VDD's and quiet nets, which took the figure to 1.11 us. The larger cause was the cascode's gate ncas, held at VSS with EN low, which its 0.6 uA feed charged through about 0.3 pF of wiring back to 0.9 V only 0.6 us after EN rose, starving the K side meanwhile (at 0.15 us ncas was at 0.30 V, against 0.93 V on the schematic). Two feeds and two level diodes in parallel, the same current density at twice the current, brought the figure to 0.51 us (signoff sim, bias_enable at ss, extracted kw_bias). A slower fall of the boost's gate and 0.5 pF on pbias were each tried on a copy of the extracted netlist and each made it slightly longer (1.13 and 1.16 us).

The IF stages' tail current after FAST at ss
--------------------------------------------

With the drawn core the turn-on at ss failed in both turn-ons: kw_if2's supply current was still 2 to 3% above its final value 6 us after EN rose, and kw_if1's took 4.4 us (signoff sim, turn_on at ss, extracted core). Copies of the bench, one turn-on recorded for 6 us and run with signoff's start-up file, dumped the stages' nodes. The tail gate TG sits on a 1 Mohm and 10 pF filter that FAST bypasses. kw_bias's boost drives it some 90 mV above its final voltage, and after the boost the overshoot decays with about 0.27 us, so when FAST ended at ss TG was still 1.6 mV high on the schematic (1.2 mV extracted), which the filter then held for 10 us: the tail current is 3% high per 1.6 mV. At ss the tail's drain also sits only 0.18 V above VSS, where its current follows the cascode's gate, and so follows the replica node too (extracted, 25 mV high when FAST ended).

Four changes were simulated on those copies at ss, one turn-on, schematic core:

- A longer source resistor in the replica and its fast copy (87.5 to 110 um and to 130 um, 10 to 12.6 and 14.9 um) to raise the tail's drain: 4.48 and 4.06 us, against 5.15 us before.
- A smaller boost on IB_IF1 and IB_IF2 (boost units of 4, 6 and 2.4 um for 12 um) to avoid the overshoot: 6 us (never) in each, because the replicas' fast copies, mirrored from the same node, then charged the replica nodes too slowly.
- The boost's tap moved to 0.5 and to 0.4 of R from tc: 6 us (never), because the tap then starts so close to its inverter's threshold at ss that the boost ends before the replica nodes have charged.
- The tap at 0.35 of R: 2.11 us at ss, 1.81 us at tt and 1.55 us at ff. This is the design now; the boost ends at about 0.8 us at ss and the overshoot has five of its time constants to decay before FAST ends.

The window between 0.3 and 0.4 of R is narrow, and the turn-on's mismatch row at ss, 40 draws, is what shows how much of it is left.

The chain's power-up with EN tied high at ss and ff
---------------------------------------------------

With EN tied high through a 1 us supply ramp, the IF stages' currents were within 2% of their final values 3.2 us after the ramp began at tt, but 63.5 us at ss and 44.6 us at ff, and DET - REF within 2 mV after 3.7, 51.2 and 36.0 us (make powerup, extracted core). Waveforms of a copy of the ss run, stopped at 12 us and run with signoff's start-up file, showed why. During the ramp nbias is pulled to about 0.45 V while pbias follows VDD and ncas stays near VSS, so the cascode is off and the beta multiplier sits in a state of nearly no current. nbias is still high enough for the start-up's sink to pull the start node low, so the injector never fires and the timer is released as though the bias ran; FAST ends at about 3 us, and the bias starts only near 5 us, when nbias has leaked down and the start node rises again. The IF stages then settle through their 10 us filters. The locked start-up row still holds (4.68 us at ss in the last CI run).

Three changes were simulated on copies with the schematic core at ss, one 10 us power-up each: holding the timer's capacitor while ncas is low (an inverter on ncas and a third pull-down on tc); a device in series with the start-up's sink, gated by ncas, so that the start node is released only once the mirror conducts; and both. The series device started the bias at 1.73 us instead of 2.37 us, and the three kept the turn-on from EN within 2.2 us at ss. In each, however, kw_if2's replica node was still 40 to 100 mV below its final value when FAST ended (0.79 V against 0.83 V at best), so none of them brings the power-up near the turn-on from EN, and none was taken into the design. Until it is, a host that ties EN high waits about 70 us after the supply ramp before it relies on a decode at ss; a host that drives EN low and then high once the supply is up gets the turn-on of the turn-on rows.

Supply rejection with a mark after the power-down devices
---------------------------------------------------------

The CI run of this design printed det_supply_rejection with a 3 mV mark at 0.100, 0.110 and 0.107 mV/mV at tt, ss and ff (extracted core), against the row's 0.1 and against 0.063, 0.083 and 0.088 mV/mV before the power-down and turn-on devices were added; with no carrier it stays near 0.046 mV/mV. The bench had not been run while those devices were designed, which is how the change went unseen until CI. With the schematic core the figure at ss with a mark is 0.087 mV/mV, and with the extracted core of the design before this issue's last changes to kw_bias (the cascode's feeds, pbias's rails and the boost's tap) it was already 0.108 mV/mV (signoff sim det_supply at ss, mark, each), so the drawn cells' power-down devices and their wiring carry it, not those last changes. The cause was then measured on copies of the signoff sim deck at ss with a mark, each with the frequencies of the bench:

- With kw_bias extracted and kw_if1 on its schematic the figure was 0.115 mV/mV, peaking at 1 to 3 MHz; with kw_if1 extracted and kw_bias on its schematic it was 0.075 mV/mV. The drawn kw_bias carries it, not the drawn kw_if1.
- An AC run of kw_bias alone, its outputs into diodes, gave the outputs' current per volt of supply: 0.33 uA/V at 10 kHz in both netlists, rising in the extracted cell to 2.0 uA/V at 1.1 MHz and 2.6 to 2.7 uA/V from 3 to 12 MHz, against 0.8 and 1.0 to 1.1 uA/V in the schematic. With the extracted wiring capacitors deleted the two matched. Deleting them one at a time placed it on pbias: 25.7 fF from pbias to nbias and 15.1 fF to IB_SLC, the trunks beside it, and 26.4 fF from nbias to VDD. pbias must follow VDD for the mirrors' current to stay put, and capacitance to any node that does not follow it opens the mirrors' gate-source voltage at high frequency. The detector's tail takes IB_DET directly, and a mark's step on DET - REF scales with the tail current: 1% of current on a 215 mV step is the 0.1 mV/mV seen.
- A 10 pF filter on the detector's tail gate, as in the IF stages, cut the figure above 3 MHz but raised it to 0.150 mV/mV at 300 kHz, because the tail's ripple had been cancelling another path at low frequency, so it was not taken.

The fix is the order of kw_bias's trunks: pbias now stands between VDD and rtop, which sits at VDD with EN high, and nbias between tc and VSS. pbias now carries 48 fF to VDD, 14 fF to VSS and 10 fF to nbias, and the figure with a mark is 0.089 mV/mV at tt and 0.097 mV/mV at ss (signoff sim det_supply, extracted core, and the same in the CI run that followed).

At ff the figure with a mark stays at 0.107 mV/mV, at 100 to 300 kHz, and the schematic core gives 0.114 mV/mV there, so it is not the layout. On copies of the schematic deck at 300 kHz: kw_bias on a clean supply gave 0.110; without the IF stages' fast replicas 0.104 and without the detector's fast bias copy 0.110; each of the four blocks in turn on its schematic from before the power-down work gave 0.107 (kw_bias), 0.111 (kw_if1), 0.107 (kw_if2) and 0.112 (kw_det), and all of them together 0.096 mV/mV. With kw_ifamp alone on a clean supply the figure rose to 0.79 mV/mV, and with kw_det alone on it to 0.81 mV/mV: the two blocks' ripple paths cancel each other by design (the replica network copies kw_if2's load), and what is left at ff under a mark is the chain's own difference between them at low frequency. It was within 4% of the limit before the power-down work, and each new block took it a little further; which part of the difference the mark's large signal on the detector pair makes has not been measured. On copies with only the load resistors of kw_if1, kw_if2 or kw_det left on the rippling supply and the rest of the block on a clean one, the figure stayed at 0.113 to 0.115 mV/mV, and with the whole of kw_if1 on a clean supply it fell to 0.095: the ripple enters through the loads, as the output common mode, which is the path of the earlier note on the supply ripple with the extracted core (the common source follows the gates' common mode, and a mark splits the tail's output-conductance current unevenly). A cascode on the detector's tail was then simulated on a copy of the schematic deck at ff and 300 kHz alone: a 32/1 cascode whose gate sits a diode and 87.5 um of poly above VSS on a 2.5 uA copy of the gate bias's mirror, and the gate bias's source resistor raised from 87.5 to 160 um, so that the common source stays clear of the cascode. The figure fell from 0.114 to 0.099 mV/mV, with the quiet DET - REF unchanged at 23.2 mV. That is short of a margin, the other frequencies and corners, the burst, the turn-on and the detector's fit were not run, and it was not taken into the design. The row stays open on signoff/pending for ff.

The turn-on over the mismatch draws at ss
-----------------------------------------

In the CI run at the 50 ps step cap, 33 of the 40 draws at ss turned on within 2.96 us, five (draws 9, 14, 24, 26 and 34) took 3.19 to 3.37 us on the mixer's supply current, draw 25 took 3.08 us on the detector's, and in draw 1 the detector's current was still outside its band when the 3.5 us record ended (CI turn_on, extracted core). Copies of the CI decks of draws 9, 2 and 1, run with signoff's start-up file and the nodes dumped, showed two causes:

- Mixer (draw 9 against draw 2). While the mixer's boost runs, IB_MIX sits where the nine boost diodes and the mixer's own diode carry the boost current, and the gates follow it through the FAST switches. In draw 9 that level was 0.500 V against a final 0.509 V; in draw 2 it was within 0.5 mV. The draw moves it through the boost current's ratio to the mixer's own current or through the diodes' match; which of the two carries it was not measured. The boost ended near 1.9 us, about 0.3 us before FAST, and the last 9 mV then decayed on the gates' 24 pF with about 0.5 us, so the gm current reached its band only at 3.37 us.
- Detector (draw 1). The current drawn at the end of the record was 38.29 uA against an operating point of 37.47 uA, still falling: the gate bias node GB was about 25 mV above its final level when FAST ended and decayed with about a microsecond, and at ss the tail sits near the edge of saturation (common source 0.17 to 0.2 V), so its current follows GB. While FAST is high GB is set by the four fast copies of the gate-bias branch, whose PMOS mirror devices are 2/1, and the 0.22 V across the source resistor scales with their current, so a few per cent of mismatch between the copies and the branch leaves tens of mV on GB.

Attempt 1, simulated on a copy (signoff sim turn_on at ss with the 40 draws, extracted core, not taken): the mixer's boost ends at 0.25 of the timer's resistor from tc instead of 0.15 (segments 13, 2 and 5 of 50 um; core SIGNOFF PASS on the copy), which ends it earlier; the new end was not timed on the copy. The nominal turn-on at ss stayed at 2.53 us, and 36 of the 40 draws turned on within 3 us: the mixer's draws 14 and 26 came down to 2.84 and 2.81 us and 34 to 2.999 us, while draws 24 and 9 still took 3.02 and 3.05 us, and draws 25 and 1 (the detector) did not change.

Attempt 2, simulated on the same copy with attempt 1 (signoff sim turn_on at ss with the 40 draws, extracted core, not taken): the gate-bias mirror of kw_det and its four fast copies are 4/4 instead of 2/1, eight times the gate area, which by the area law divides the copies' mismatch against the branch by about 2.8; GB itself was not dumped on the copy. Draw 1 turned on in 2.50 us and draw 25 in 2.52 us, and 38 of the 40 draws within 3 us; the two left are the mixer's draws 9 and 24 at 3.05 and 3.02 us. The nominal turn-on at ss stayed at 2.53 us. Neither attempt was taken into the design: each changes kw_bias's drawn timer or kw_det, and with them the turn-on, listen, wake and burst rows and the model's fit of the detector, and the CI run that would judge them, about two hours, has not been made. The copy's two changes are the next step on the row, with a third aimed at the mixer's draws (the boost current's ratio, or a shorter decay on IB_MIX after the boost).
