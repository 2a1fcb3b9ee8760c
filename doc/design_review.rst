Design review
=============

The architecture had a design review before any design work, which worked concrete failing cases through it (R1 to R10), and a second reading added C1 and C2. A review of the first circuit read its netlists, its benches and the waveforms of copies of the CI decks at the nominal draw, and a second reading worked through the benches by hand (F1 to F9). The changes that followed (the cascoded IF stages, the detector's shared tail and supply-following replica, the slicer's sizes, the drawn kw_bias and three rows of the project's own) were reviewed again from the specification and the changed plan alone, with numbers worked by hand and one short script (A1 to A8). A review of the drawn core, the model and the correlator read what had landed and tried the README's first command on a fresh clone (G1 to G9). The plan for an off state and a listening mode was reviewed from the specification and the plan alone (L1 to L5), and its changed blocks again, with their ports and benches, by a fresh reader who reported faults with failing cases (P1 to P7). Each row below gives the failing case, its severity, the fix taken into the design or the reason for none, and the run that covers it, with whether that run has been made and what it gave.

Runs named "CI" are the run of `.ci/run` on a clean clone recorded in the README. Runs named "signoff sim" are single benches at the corners given, and "schematic" or "extracted core" says which netlist of kw_bias, kw_mixer and kw_if1 was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run
   * - R1
     - high
     - At ss, 1.4 V, 0 C with high passives, one 50 ns detector pole leaves 6 to 11 mV of a 3 mV mark at the following space sample, which is the whole space margin.
     - Two matched RC sections of about 20 ns on each of DET and REF, and a slicer decision time counted from a 300 mV overload.
     - detslicer at ss prints DET - REF 50 ns before each space sample after a mark (det_ref_mv_1, det_ref_mv_2) over the 40 draws, and rx_burst prints the slicer input at 1.25 us (slicer_1250_mv). Run in CI on the schematic of kw_det and kw_slicer: detslicer resolved 40 of 40 draws at ss with a least margin of 20.8 mV (draw 7), and the residue 50 ns before the space samples stayed on the space side by at least 20.4 mV (draw 7). The decision time from a 300 mV overload is a row of its own (F3).
   * - R2
     - high
     - A threshold current fed straight into the replica load through the bench's 1 Mohm source resistance loses 1.1 to 1.5 uA of 1.67 uA, so the step follows VDD and corner.
     - ITH enters an NMOS diode in kw_det and is mirrored 10 to 1 into the replica load, so the bench drives about 17 uA and its shunt takes about 3%. ITH is present at the operating point.
     - det_op prints DET - REF with no input at every corner and crossing (make det-op, make crossings). Run on the schematic: DET - REF from 21.5 to 30.7 mV over tt, ss, ff and the four crossings, recorded in doc/operating_points.rst.
   * - R3
     - high
     - A diode-connected pfet_01v8 needs 1.18 V at ss, 0 C, so slicer loads and the bias branch have no headroom at 1.4 V.
     - Every PMOS is pfet_01v8_lvt.
     - bias_op and slicer_op print Vds - Vdsat at every corner and crossing (make oppoints, make crossings), and startup runs the 100 us ramp. Run on the schematic: the least Vds - Vdsat is 134 mV in kw_bias (xmc, ss at 0 C and 1.4 V with low passives) and 149 mV in kw_slicer (xm2, same crossing). startup with the 100 us ramp settles at once at every corner (CI).
   * - R4
     - medium
     - The quad common source follows the LO high level, so a short gm pair loses 0.35 to 0.47 V of Vds and 0.8 to 2.5 dB of gain through DIBL.
     - gm pair of L 1 um or more with no tail, wide lvt quad, input coupling caps at least 8 times the gm pair's gate capacitance.
     - mixer prints the gm-pair current at both LO levels beside droop_db, at every corner. Run in CI on the extracted core: conversion gain 10.94 to 12.05 dB and droop at most 0.76 dB (ss). On the schematic the gain is 12.06 to 12.86 dB over tt, ss and ff and 12.00 to 12.81 dB over the crossings (make oppoints, make crossings).
   * - R5
     - medium
     - At ss, 1.4 V, 0 C an IF input common mode of 0.8 V leaves the tail 0.08 to 0.12 V, so the stage current follows the common mode.
     - The IF input common mode is a replica of the pair's Vgs plus the tail's Vdsat.
     - ifamp_op prints the Vds - Vdsat of each stage's tail, cascode and pair and the pair current against 14 times the bias current, at every corner and crossing (make oppoints, make crossings). Run on the schematic: the least tail margin is 97 mV (ss), the least cascode margin 111 mV (ss) and the pair current 0.922 to 0.960 of the mirror's.
   * - R6
     - medium
     - 44 rx_burst runs of 130,000 to 260,000 points take 12 to 24 minutes, so the whole run misses the 30 minute aim.
     - A step cap of 25 ps on the short LO transients (mixer, noise, ifchain), 100 ps on the burst transients (rx_burst, wake), checked against 50 ps and 25 ps, and the truncation error under a 1 ns cap where no carrier runs (lo_start, turn_on), checked against 50 ps; few saved nodes; faults aimed at short benches only.
     - make rx-timing records the CPU seconds and accepted points of one ss run, and the README gives CI's wall time. Run: the CI run took 25 min 39 s on 8 cores, with rx_burst's 44 runs at 7,098 s of ngspice time (longest 202 s) and lo_start's 43 runs at 2,513 s with a 50 ps step cap, recorded in the README. The first run with the model, the correlator and its flow took 30 min 37 s, and the changes that brought it under 30 minutes are in doc/failures.rst. The CI run on the power-down design took 2 h 5 min, and the two runs after it did not finish within the 7,200 s that a landing allows; the step caps above are the fix (doc/failures.rst), and the README's Run time gives the present run, 1 h 11 min.
   * - R7
     - low
     - At ff, 1.8 V, 70 C with low resistors the constant-gm currents rise by about 52%.
     - The power at ff is reported beside the row.
     - rx_burst prints supply_mw at every corner it runs. Run in CI: 0.686 mW at tt with 1 mV, and 0.683, 0.400 and 0.922 mW at tt, ss and ff with 3 mV. It counts the 17 uA threshold source, which is fed from the supply.
   * - R8
     - low
     - A model without the detector poles and the slicer delay settles at once and shows margin where the transistors fail.
     - The model takes the detector's two poles and the slicer delay against overdrive from block benches.
     - The model bench fits the detector's two poles on each output from AC test currents into its first loads, and the slicer's hysteresis and decision law from overdrive steps after a 300 mV overload and slow ramps, at each corner. Run in CI (model bench, model against the extracted core): at ss and 3 mV the model's slicer input at 1.25 us is 28.6 mV against rx_burst's 27.4 mV, its least margins at 3 mV are 26.4, 28.6 and 23.2 mV against the transistors' 25.0, 27.4 and 22.2 mV at tt, ss and ff, and at 1 mV and tt 13.0 mV against 13.2 mV.
   * - R9
     - low
     - The correlator with addr 0x0000 and no carrier wakes 16 bits after reset, and the winner of clear against a match in one cycle was not stated.
     - wake needs a mark sampled since reset or clear, and a match in the cycle of clear wins.
     - logic in CI (the correlator's testbench around the model fitted at ss, checked against a reference on every clock): 16'h0000 over 40 quiet bits never wakes, 16'h0000 after one mark and sixteen spaces wakes, clear in the match cycle leaves wake set, and clear after wake clears it, with 0 failed checks of 1,325. The reset test found no unknown output in 200 cycles.
   * - R10
     - low
     - Adding a root-2 image factor on top of referring through (2/pi) gm RL counts the image band twice.
     - No further factor is applied.
     - noise prints the held-state output density, the conversion gain used and the result. Run in CI with the extracted core: 12.08 nV/rtHz at tt, which misses the stretch limit of 12 nV/rtHz. The row gates nothing.
   * - C1
     - high
     - A start-up circuit that never fires leaves the loop at zero current, which is already its final value when the ramp ends, so a settling time taken against the ramped run's own final value reads about 0 and passes.
     - startup takes its reference current from a separate operating-point run in the same deck, checks it against the design current, and prints the whole remaining time with started = 0 when the ramped current never reaches it. The planted fault startup_never_injects shows the row failing.
     - startup at every corner with both ramps, and the fault run. Run in CI: settle_us is at most 6.26 us (ss, 1 us ramp), 4.68 us before the power-down devices; the fault run caught startup_never_injects, bias_startup reading 40 us (the record's end) at tt with a 1 us ramp and failing at five of its six runs.
   * - C2
     - medium
     - The port table does not say whether addr[15] or addr[0] is the first bit on air, so a correlator and a transmitter can disagree while a bench written with the RTL passes.
     - addr[15] is the first bit received. The correlator's bench must check this with a fixed, asymmetric sequence typed out in time order (addr = 16'hB000 keyed as 1011 and then twelve spaces).
     - logic in CI: the case "B000 in time order" keys 1, 0, 1, 1 and twelve spaces, one bit a period, and must wake, and every single-bit neighbour of 16'hB5A3 must not. The planted fault kw_corr_bit_order, which shifts the record the other way, fails logic_bench (CI faults).
   * - F1
     - high
     - Block benches fed IBIAS from ideal 5 uA sources, while kw_bias gives 3.92 uA at ss and 6.80 uA at ff, 1.4 V. ifchain loaded kw_if2 with a copy of a detector input, and detslicer used the loaded 437.5 mV at ss as an open-circuit amplitude, so the detector's pins saw about 365 mV against 253.6 mV in rx_burst's own chain. The gain from the mixer input to kw_if2's output spread 3.1 dB over tt, ss and ff, because the IF pairs (nfet_01v8, L 0.5 um) did not follow the bias unit's current density.
     - Every block bench takes its bias from kw_bias at its corner and is loaded by its real next stage. ifchain drives kw_det and prints the open-circuit amplitude, output resistance and common mode, which detslicer takes as kw_if2's Thevenin equivalent at ss (312.4 mV, 33.0 kohm, 0.930 V) and checks at its own pins. The IF pairs are nfet_01v8_lvt 14/1 at the unit's 2.5 uA/um. The spread was brought from 3.1 dB to 1.4 dB on the schematic and 1.7 dB with the extracted core, not under 1 dB, and the README states it beside the claim (attempts in doc/failures.rst).
     - ifchain at tt, ss and ff (signoff sim): 40.84, 39.42 and 40.55 dB from the mixer input to kw_if2's output at 1 mV on the schematic, and 39.64, 37.93 and 39.17 dB with the extracted core, which gives 234.1 mV at the detector's pins at ss from 3 mV. detslicer at ss (signoff sim, extracted core in its second chain) reads 239.3 mV at the same pins, 2.2% more.
   * - F2
     - high
     - kw_if2's output common mode follows VDD through its loads and reaches the detector gates through the 2 pF couplers, while the replica gates followed only through their 300 kohm links. In rx_burst at tt, 1 mV, 20 mV of ripple between 0.5 and 5 MHz moved DET - REF by 15 to 40 mV.
     - The detector and replica pairs share one tail in an isolated p-well tied to the common source. The replica gate node MID is coupled from two copies of kw_if2's load, so it carries the ripple that the detector gates carry. Both IF stages have a cascoded tail with filtered gates, because the mark's step moved with the IF gain, which moved with the supply. The detector gates are biased through 150k, so ripple below 0.9 MHz reaches the common source reduced, and the gate trunks of the drawn kw_if1 are balanced. The row det_supply_rejection (at most 0.1 mV/mV, every corner, no carrier and a 3 mV mark) is the project's own.
     - det_supply, signoff sim and then CI on the extracted core after kw_bias's pbias trunk was moved beside VDD: 0.089, 0.097 and 0.107 mV/mV with a 3 mV mark and 0.044, 0.047 and 0.046 mV/mV with no carrier at tt, ss and ff, so the row is missed with a mark at ff and open on signoff/pending; before the move the CI run gave 0.100, 0.110 and 0.107 with a mark, and before the power-down and turn-on devices 0.063, 0.083 and 0.088. The measurements and attempts are in doc/failures.rst, under the detector reference, the supply ripple with the extracted core, and the supply rejection with a mark after the power-down devices.
   * - F3
     - medium
     - The slicer's decision time from overload was never measured. At ss, 3 mV, DET - REF reached -269 mV in a mark, and DOUT fell 72 ns after DET crossed REF.
     - The first slicer stage was resized for speed (20 uA tail, short loads). detslicer prints the decision time at 10 mV overdrive after a 300 mV overload of the opposite sign and the overshoot of DET - REF after each mark. The row slicer_decision (at most 50 ns, every corner) is the project's own.
     - detslicer in CI: decision time at most 37.1 ns (ss) and 25.4 ns at ff, and DET - REF settled back without overshoot, staying 0.2 to 0.4 mV on the mark's side of its quiet level. Over the 40 draws at ss it is within 50 ns in 23 draws and 50.6 to 146 ns in 15, and in 2 draws the slicer does not trip on the rising 10 mV step at all, because the draw's offset and hysteresis together exceed it. This spread is not a row.
   * - F4
     - medium
     - rx_burst ran `ac lin 1 {frf} {frf}` inside .control, where braces are not expanded, so the calibration ran with default parameters after a warning.
     - The frequency is passed in with .csparam.
     - rx_burst at tt, 1 mV (signoff sim, extracted core): vin_meas_mv 1.000, read as the 400 MHz component over the first mark. At the two crossings run with 3 mV it read 2.999 mV.
   * - F5
     - medium
     - startup and bias_loop loaded kw_bias with unit 2/1 lvt diodes instead of the blocks' own input devices, so the mirrors' drain voltages and the start-up differed from the receiver's.
     - Both benches load kw_bias with the real blocks.
     - startup and bias_loop in CI: settling at most 6.26 us (ss, 1 us ramp) and return ratio at most -4.69 dB (ff).
   * - F6
     - low
     - The threshold source in rx_burst was fed from ground, outside the supply that supply_mw measures.
     - ITH is drawn from the supply, so the power row counts it.
     - CI figures are in R7.
   * - F7
     - medium
     - With the LO started together with the record, 37 of 40 draws decoded at ss, 3 mV, because the mixer's offset steps when the LO starts and the AC-coupled chain took about 0.6 us to lose it. No row stated that precondition.
     - The LO lead of 1 us stays. lo_start measures the time from LO start until DET - REF is back within 2 mV of its final value, with no carrier, as the rows lo_start_settle (every corner) and lo_start_settle_mismatch (ss, 40 draws), each at most 1 us. The README's start-up section states it.
     - lo_start in CI: 0 us at tt, ss and ff, where DET - REF stays within 1.2 mV of its final value, and at most 0.605 us over the 40 draws at ss (draw 7).
   * - F8
     - low
     - ifamp_op added the 10 Mohm shunt's current to the reference with the wrong sign, so the pair-current ratios were about 3% optimistic.
     - ifamp_op now reads each tail's drain current and compares it with 14 times the measured bias current. There is no shunt.
     - ifamp_op at every corner and crossing (make oppoints, make crossings, schematic): 0.922 to 0.960, in doc/operating_points.rst.
   * - F9
     - medium
     - In rx_burst a failed find of the slicer input on a space sample became a margin of +1000 mV and dropped out of margin_mv.
     - A failed find is counted as a bit error, as a failed flip-flop read already was.
     - The change is in the deck. No run since has had a failed find, so the path has not been exercised.
   * - A1
     - high
     - At ff, 70 C, 1.4 V the IF pair's Vds was estimated at 0.03 to 0.07 V, because the gate bias (two I R drops) and the load drop grow together with the constant-gm current, and a 3 mV mark swings kw_if2's outputs by 0.15 V.
     - None. The simulated margins are larger than the estimate.
     - ifamp_op at ff, 70 C, 1.4 V, high passives (make crossings, schematic): pair Vds - Vdsat 215 mV in kw_if1 and 168 mV in kw_if2 at rest. rx_burst at 3 mV at that crossing (make crossings, extracted core) decoded 1011 with a least margin of 29.0 mV. The pair's margin during a mark is not printed.
   * - A2
     - high
     - The slicer's hysteresis was estimated at about 15 mV a side from the cross-coupled ratio of 1.25 and the pair's gm/Id, which would leave a negative space margin over mismatch at ss.
     - None. The simulated trip points are near the 5 mV budget.
     - slicer_op (make oppoints, make crossings, schematic): trip points +5.94/-5.95 mV at tt, +5.10/-5.09 mV at ss, +5.39/-5.40 mV at ff, and from 4.45 to 6.25 mV over the crossings. The hysteresis over mismatch was last measured on 16 draws (sigma 1.9 mV, doc/failures.rst).
   * - A3
     - medium
     - slicer_decision measures a 10 mV step after a 300 mV overload, but after a real mark DET - REF decays through two RC sections toward the space margin, so the slicer may decide later than the row shows.
     - detslicer also prints the release time, from the end of each mark's envelope to the first slicer's output falling, and the time left before the space sample. No row.
     - detslicer (signoff sim, extracted core in the second chain): release 87, 101 and 73 ns at tt, ss and ff, leaving 153, 139 and 167 ns before the space sample. In CI over the 40 draws at ss: the release leaves at least 98.6 ns before the space sample (draw 39).
   * - A4
     - medium
     - kw_det's tail current follows the supply through the bias mirror, and in a mark most of it flows in the detector branch, so its ripple reaches DET - REF.
     - None. Filtering the detector's tail gate was simulated and made the mark figure worse (0.197 mV/mV at 300 kHz, ss), because the detector's tail ripple partly cancels the IF gain's.
     - det_supply with a mark at every corner, in CI (F2).
   * - A5
     - low
     - det_supply's 3 mV mark drives the detector past cut-off, so it is less sensitive than a 1 mV mark, and without mismatch every differential path is zero.
     - A 1 mV mark was run once. Mismatch was not run.
     - det_supply with the mark at a third of its current (1 mV at the mixer input), signoff sim with the extracted core: 0.029, 0.026 and 0.037 mV/mV at tt, ss and ff. No mismatch draw of det_supply has been run.
   * - A6
     - medium
     - The CPU time was estimated at 45 to 70 minutes, with rx_burst's 1 us LO lead, lo_start's 43 runs and det_supply's 36 runs missing from the budget.
     - None before measuring.
     - The CI run took 29 min 0 s of wall time on 8 cores, against the aim of 30 minutes. rx_burst and lo_start dominate (7,465 s and 4,055 s of ngspice analysis time).
   * - A7
     - low
     - kw_if2's output pole with the detector's gates behind 2 pF sits at 29 to 41 MHz, not 60 to 100 MHz, and the detslicer source has no capacitance, so the detector's pins see about 0.5 dB more there than in kw_rx.
     - None. The chain's gain is measured with kw_det attached, and the detslicer source was checked at the pins.
     - ifchain and detslicer at ss (F1): 234.1 mV in the chain and 239.3 mV in detslicer, 0.19 dB apart.
   * - A8
     - low
     - The power budget left out the detector's and the IF stages' reference legs and the threshold source, and the IF tails' 10 us gate filters make the chain's power-up about 50 us, which bias_startup does not cover.
     - The power is measured with every leg and the threshold source. The chain's power-up is measured outside CI and stated in the README.
     - rx_burst (R7). make powerup (powerup bench, extracted core, EN tied high): the IF stage currents are within 2% of their final values 3.2, 63.5 and 44.6 us after a 1 us supply ramp at tt, ss and ff, and DET - REF is within 2 mV of its final value after 3.7, 51.2 and 36.0 us; at ss and ff the timer runs out before the bias starts (P5).
   * - G1
     - high
     - The correlator bench's reference copied kw_corr's own equations for the record, the mark guard and wake, so a kw_corr whose clear never resets the mark guard passed all 1,325 checks.
     - The reference is worked out from the keyed bits, the clears and the fixed latency of a keyed bit reaching the record, and holds no copy of the correlator's registers. Cases: a mark, clear, then 16'h0000 over 20 quiet bits must not wake; a mark sampled on the clearing edge survives it. The mutant is the planted logic fault kw_corr_clear_keeps_mark.
     - logic (signoff sim at tt, RTL with the model fitted at ss): 0 failures of 1,468 checks; with kw_corr_clear_keeps_mark applied to a copy, 2 failures, and with kw_corr_bit_order, 52. In the CI run of this design: 0 failures of 1,468 and no unknown output after reset, and its fault runs caught kw_corr_clear_keeps_mark with 2 failures and kw_corr_bit_order with 52.
   * - G2
     - high
     - With an address whose match persists (16'h0000 after a mark and then silence, 16'hFFFF under a long carrier), a one-cycle clear on a matching edge left wake set for ever.
     - A match beats clear only on the edge where it first becomes true. The datasheet states the rule and that 16'hFFFF, and 16'hFFFE where one space follows the preamble, match every burst with a carrier preamble.
     - logic, cases "clear while 16'h0000 still matches in silence" and "16'hFFFF cleared while it matches under 40 bits of carrier": both pass in the run of G1.
   * - G3
     - medium
     - The correlator bench read the committed model/parameters_ss.txt, which no row compared with the fit, from a make target that ignored the model run's exit status.
     - The model bench at ss prints the worst difference between the committed parameters and its own fit over each parameter's tolerance (2% for gains, poles, coefficients and times; 0.2 mV for offset and hysteresis), under the row model_parameters (1 or less). `make model-params` fails when the bench's run fails. The datasheet says which parameters the logic bench used.
     - make model-params ran the model bench at ss on the extracted core and wrote the file from its fit, so the committed parameters are that fit; the CI run recorded in the README, after kw_bias's trunks were reordered, printed 0.002 tolerances at ss against the limit of 1.
   * - G4
     - medium
     - The detector and slicer models were never compared with the transistors, and kw_det_m had no unit test, so a factor of 2 in kw_det_m passed every test.
     - Rows model_detector_fit (10% or less) and model_slicer_fit (20% or less) at every corner; unit tests of kw_det_m and kw_slicer_m against their equations.
     - model: detector fit error 3.81% (tt), 4.11% (ss), 3.22% (ff); slicer fit error 4.17%, 3.72% and 3.70% (CI model at every corner, extracted core). The unit tests caught six mutants, each run once on a copy (section below).
   * - G5
     - medium
     - model_gain compares the model's chain gain with IF gains fitted from the same chain at 20 MHz, so it could not fail for a wrong stage model.
     - Row model_margin: within one bench at ss, the model's least margin of the 1011 burst at 3 mV against the transistors' (rx_burst through signoff's netlist), within 3 mV.
     - model at ss (make model-params, then CI, extracted core): 1.15 mV, the model's 28.48 mV against the transistors' 27.33 mV.
   * - G6
     - medium
     - A CW signal of about a third of the carrier's amplitude from the image (360 MHz) to 433 MHz turns the spaces of a 3 mV burst into marks at tt: nothing selects the channel.
     - Open. The receiver's selectivity is measured in the work that draws the whole chain: the tolerated interferer against frequency from the model with transistor spot checks, and the RF filtering the IP needs, in the datasheet.
     - Not run.
   * - G7
     - low
     - The logic bench's clock rose 125 ns into the bit while called mid-bit; the model decks held kw_if2's ss source at every corner; the IF limit level fell back to 10 V without a word when its fit failed; benches/logic/correlator.sh did not change to the project root; the wait for the match cycle had no time-out; the setup slack was not explained; the R1 row was garbled.
     - The clock rises 250 ns into each 500 ns bit and the datasheet gives the figure; the model's detector and slicer decks take kw_if2's source from the corner's own ifchain run; a failed IF limit fit fails the bench; the script changes to the root; the wait times out; the datasheet says what the setup slack is made of; R1 is mended.
     - logic and model runs of G1 and G3; flow (signoff sim): setup slack 392.2 ns at ss_100C_1v40, which is the 500 ns period less the 100 ns input delay, 8.8 ns of path (7.1 ns of it hold buffers) and the clock's arrival. CI flow: no routing violation, setup slack 392.2 ns and hold slack 0.226 ns.
   * - G8
     - low
     - The layout figure showed three cells with no names or pins.
     - layout/plot.py writes cell names, pin names with leaders and a 20 um scale bar.
     - make layout-png, doc/core_layout.png, from the layout of this change.
   * - G9
     - high
     - On a fresh clone `make rx`, the README's first command, stopped with "there is no file build/gds/kw_bias.gds". The README put three sections between the block diagram and the table of results.
     - Every make target that simulates a drawn cell builds the layout first. CI clones the repository into an empty folder and runs `make rx` there beside the tests, and fails if it fails. The README opens with what the IP is, its block diagram and its table of results.
     - CI: `make rx` on a fresh clone ran beside the tests and printed the five samples 0, 1, 0, 1, 1 of 1011 at 1 mV (bit errors 0, margin 12.2 mV). In the last CI run it printed the same samples, and .ci/run, which fails when `make rx` fails, exited 0.
   * - L1
     - high
     - The host's bit clock has no fixed phase to the transmitter's bits, and in listen mode it starts at any instant. At ss the slicer follows a mark-to-space edge about 170 ns late, so about a third of the phases can lose the address.
     - The correlator will sample on both clock edges into two records and wake on either (the listening-mode logic, later work). The wake bench on transistors already decodes with two kit flip-flops, one on each edge, and counts a bit when either record is right throughout.
     - wake in CI, extracted core: at 3 mV no bit error at tt, ss and ff, least slicer margin 21.8 mV (ff); at 1 mV at tt no bit error, margin 11.7 mV. The correlator's two records and the phase sweep of the logic bench are not built yet.
   * - L2
     - high
     - The clk-domain flag that ends a window freezes when the host stops its clock, so either the next window is blocked or the chain stays on 61 to 92 us longer.
     - The scheduler's clocking (clk_slow holds the clk domain in reset after en_rx falls) is part of the listening-mode logic, later work.
     - Not built, not run.
   * - L3
     - high
     - Holding the 10 pF gate filters through the off period fails: switch leakage at ff and 70 C moves them 5 mV in 1 ms against 1.5 mV for 2% of current; bypassing them charges 10 pF from about 3 uA at ss in 2.5 us.
     - Bypass only. FAST, from a timer in kw_bias, bypasses every gate filter from EN low until about 1.5 us after the bias runs, and boosts the bias outputs for the first part of it; the IF stages' replica nodes are driven by eight-times copies, kw_det's gate bias by a four-times copy, and the mixer's gates and couplers by nine more copies of its bias diode with nine times its current.
     - turn_on in CI, extracted core: 2.00, 2.53 and 1.70 us at tt, ss and ff, the worst of two turn-ons. Over the 40 draws at ss the row is not met: 33 draws within 2.96 us, six at 3.08 to 3.36 us and draw 1 never within the record (signoff/pending).
   * - L4
     - medium
     - Leakage rises 130 to 500 times from tt at 27 C to ff at 70 C, so 0.1 uA at tt would be 13 to 50 uA at ff.
     - Rows: off current 2 uA or less at every corner (binding at ff, 70 C), listen power 1 uW or less at tt and 5 uW or less at ff.
     - listen in CI, extracted core: off current 22 nA at tt, 1.4 nA at ss, 1.42 uA at ff; listen power 0.719 uW at tt and 3.46 uW at ff.
   * - L5
     - medium
     - A burst row that starts after four quiet listen bits contradicts the scheduler, which turns the chain off just as the burst arrives, and no case had a carrier present at turn-on.
     - The wake bench runs the carrier from before EN rises through ten bit periods from EN (the six turn-on bits and four listen bits), then a space and 1011, with EN, the LO and ITH rising together, at 3 mV at every corner and 1 mV at tt.
     - wake in CI, extracted core: no bit error at 3 mV at every corner and at 1 mV at tt.
   * - P1
     - high
     - The charge that turn-on must put on the gate filters, the mixer's 12 pF couplers and the detector's couplers is about 30 pC; at ss the bias gives 3.9 uA, so a boost of the first 0.7 us leaves the mixer's gates short and the chain settles after 5 us.
     - The mixer has a boost of its own that lasts longer, ending at a second tap of the timer, with nine copies of its bias diode switched onto IB_MIX, so the couplers charge at ten times the rate without overshoot; FAST also ties each IF stage's gate-bias node cmh to its fast copy.
     - turn_on at ss (signoff sim, schematic): 5.33 us before; with the extracted core 6 us (never) after the drawn cells' wiring, and 2.53 us after the changes in doc/failures.rst (signoff sim, extracted core).
   * - P2
     - high
     - With EN low the output devices' leakage flows into the blocks' diodes and is multiplied by their mirrors, and the IF stages' filtered tail gates keep their tails on for a filter time constant after EN falls (about 1 nJ a stage).
     - kw_bias pulls every output to VSS with EN low, and FAST is high whenever EN is low, so each filtered gate follows its bias to VSS.
     - turn_on at tt: 37 uA still flowing 4 us after EN fell before FAST was held high with EN low, 0.55 uA after. listen (CI, extracted core): 22 nA at tt, 1.42 uA at ff.
   * - P3
     - high
     - A series NMOS switch in ITH's path cannot carry 17 uA at ss, 1.4 V, 0 C, where the mirror's diode sits near 0.79 V.
     - The threshold switch is a transmission gate with its PMOS 32/1 lvt, and the diode and its 10 to 1 copy share the gate node behind it, so the switch's drop is outside the ratio; with EN low the mirror's gate is held at VSS.
     - wake and turn_on at ss print ITH's current; listen prints it with EN low, 0.17 nA at tt and 19.8 nA at ff (CI, extracted core). The wake run at ss in CI decoded with no error.
   * - P4
     - medium
     - Bypass switches on nodes at 0.65 to 0.9 V: an NMOS alone does not conduct at ss and 1.4 V, nor a PMOS alone.
     - Every bypass on those nodes is a transmission gate; the mixer's gates sit near 0.45 V and take an NMOS.
     - turn_on at every corner (L3).
   * - P5
     - medium
     - A host that ties EN high through a 100 us supply ramp: an RC timer started by EN would run out before the bias starts, and the chain would wait for its 10 us filters.
     - The timer capacitor is held discharged while the start-up node is high, so T_FAST counts from the bias running; with EN low the start-up is armed again, since nbias is held at VSS and the pull-up chain is on. The planted fault bias_rearm_lost gates the injector's switch with the wrong polarity.
     - startup at both ramps with EN tied high (bias_startup), bias_enable (bias_enable_settle) and the fault run: CI startup settles within 6.26 us at most (ss, 1 us ramp); CI bias_enable (extracted kw_bias) 0.58, 0.88 and 0.55 us at tt, ss and ff; in CI the fault run caught bias_rearm_lost, bias_enable_settle reading 5.0 us at every corner. The case itself is not fully met: make powerup (extracted core, run once outside CI) shows that at ss and ff a 1 us ramp first leaves the beta multiplier with nearly no current and the start-up already released, so the timer runs out before the bias starts, and the IF stages settle after 63.5 us at ss and 44.6 us at ff (3.2 us at tt). It stays open, with the changes tried in doc/failures.rst.
   * - P6
     - medium
     - The wake row's pass rule was undefined for two records, and the preamble was counted from EN while the scheduler listens 4.5 to 6.5 us after it.
     - A bit counts when either flip-flop's record is right throughout (bit_errors is the smaller of the two counts), and the carrier runs from before EN through ten bit periods from EN, which covers the listen bits.
     - wake (L5).
   * - P7
     - low
     - The plan's average power did not say what it counts.
     - listen_uw counts the receiver's supply, including the host's threshold mirror output, which is fed from it, over one window and the rest of a 7.8 ms period at the off current read a millisecond after the window; it does not count the host's reference, its LO or the scheduler's logic, which is later work.
     - listen (L4).
   * - D1
     - medium
     - The 1 mV figures hold at the nominal draw and one carrier phase, not every typical part or phase.
     - Documents say so.
     - None; no row runs 1 mV with mismatch.


Mutants of the detector and slicer models
-----------------------------------------

The unit tests of kw_det_m and kw_slicer_m were run once against six mutants, to show that they catch a factor of 2, a swapped sign and a parameter that the module ignores. Each mutant was a scratch copy of model/ and tests/ with one line of the module changed, tested from the copy's root with `python3 -m unittest tests.model.test_blocks` (10 tests). The mutants are not kept in the repository. Every mutant made the run exit 1, and the tests not listed passed.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Mutant
     - Edit
     - Tests that failed
   * - kw_det_m, factor of 2
     - DET's first pole settles to V_TH - step instead of half of it
     - test_quiet_outputs_split_the_threshold_step, test_square_law_at_a_small_level, test_saturation_at_a_large_level, test_tone_gives_the_mean_of_the_square_law, and test_each_output_through_its_own_poles at all six delays
   * - kw_det_m, swapped sign
     - REF's first pole settles to half of V_TH - step, the sign of DET's, instead of half of step - V_TH
     - the same five tests, with all six delays
   * - kw_det_m, missing parameter
     - REF's first pole takes F_DET1, so F_REF1 is ignored
     - test_each_output_through_its_own_poles at 10, 25, 50 and 100 ns
   * - kw_slicer_m, factor of 2
     - the overdrive is integrated twice over, so the decision comes at Q / 2
     - test_decision_time_against_overdrive at 10 and 40 mV, test_trip_points_on_slow_ramps
   * - kw_slicer_m, swapped sign
     - the input difference is taken as INP - INN + OFFSET
     - test_decision_time_against_overdrive at 10 mV, test_trip_points_on_slow_ramps
   * - kw_slicer_m, missing parameter
     - the input difference is taken as INP - INN, so OFFSET is ignored
     - test_decision_time_against_overdrive at 10 mV, test_trip_points_on_slow_ramps
