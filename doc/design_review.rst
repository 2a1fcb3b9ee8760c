Design review
=============

The architecture had a design review before any design work, which worked concrete failing cases through it, and a second reading added the cases C1 and C2. Each row below gives the failing case, its severity, the fix taken into the design, and the run that covers it, with whether that run has been made on the schematic and what it gave.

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
     - detslicer at ss prints DET - REF 50 ns before each space sample after a mark (det_ref_mv_1, det_ref_mv_2) over the 40 draws, and rx_burst prints the slicer input at 1.25 us (slicer_1250_mv). Run on the schematic. In the CI run detslicer resolved all 40 draws at ss, and DET - REF 50 ns before the space samples at 1.2 and 2.2 us was at least 26.9 mV, against at least 25.1 mV at the end of the quiet window, so a mark left no residue toward the threshold. The slicer's decision time from a 300 mV overload has not been measured.
   * - R2
     - high
     - A threshold current fed straight into the replica load through the bench's 1 Mohm source resistance loses 1.1 to 1.5 uA of 1.67 uA, so the step follows VDD and corner.
     - ITH enters an NMOS diode in kw_det and is mirrored 10 to 1 into the replica load, so the bench drives about 17 uA and its shunt takes about 3%. ITH is present at the operating point.
     - det_op prints DET - REF with no input at every corner and crossing (make det-op). Run on the schematic: DET - REF from 22.8 to 29.5 mV over tt, ss, ff, ss at 1.8 V and ff at 1.4 V, recorded in the operating-point tables.
   * - R3
     - high
     - A diode-connected pfet_01v8 needs 1.18 V at ss, 0 C, so slicer loads and the bias branch have no headroom at 1.4 V.
     - Every PMOS is pfet_01v8_lvt.
     - bias_op and slicer_op print Vds - Vdsat at ss and at ff, 1.4 V, 70 C (make bias-op slicer-op), and startup runs the 100 us ramp at ss. Run on the schematic. The least Vds - Vdsat is 170 mV in kw_bias (xmn2, ss) and 173 mV in kw_slicer (xm2, ss) after the slicer loads were widened. startup with the 100 us ramp settles at once at every corner (CI).
   * - R4
     - medium
     - The quad common source follows the LO high level, so a short gm pair loses 0.35 to 0.47 V of Vds and 0.8 to 2.5 dB of gain through DIBL.
     - gm pair of L 1 um or more with no tail, wide lvt quad, input coupling caps at least 8 times the gm pair's gate capacitance.
     - mixer prints the gm-pair current and the quad common-source voltage at both LO levels beside droop_db, at every corner. Run on the schematic in CI: conversion gain 11.2 to 13.6 dB and droop at most 0.62 dB (ss). The extracted core has not been drawn.
   * - R5
     - medium
     - At ss, 1.4 V, 0 C an IF input common mode of 0.8 V leaves the tail 0.08 to 0.12 V, so the stage current follows the common mode.
     - The IF input common mode is a replica of the pair's Vgs plus the tail's Vdsat.
     - ifamp_op prints tail Vds - Vdsat and the pair current against the mirror at ss and at ff, 1.4 V (make ifamp-op). Run on the schematic: tail margin 126 mV at ss and 111 mV at ff, 1.4 V, and pair current 0.974 and 0.953 of the mirror's.
   * - R6
     - medium
     - 44 rx_burst runs of 130,000 to 260,000 points take 12 to 24 minutes, so the whole run misses the 30 minute aim.
     - TMAX of 25 ps, few saved nodes, faults aimed at short benches only.
     - make rx-timing records the CPU seconds and accepted points of one ss run, and the README gives CI's wall time. Run: one rx_burst run at ss, 3 mV, run alone with its LO lead of 1 us, took 91.5 s in ngspice on one thread with 161,501 accepted points. The whole CI run took 8 min 8 s on 8 cores, recorded in the README.
   * - R7
     - low
     - At ff, 1.8 V, 70 C with low resistors the constant-gm currents rise by about 52%.
     - The power at ff is reported beside the row.
     - rx_burst prints supply_mw at every corner it runs. Run on the schematic: supply_mw is 0.543 mW at tt (1 mV), 0.327 mW at ss and 0.764 mW at ff (3 mV), from signoff sim runs of rx_burst.
   * - R8
     - low
     - A model without the detector poles and the slicer delay settles at once and shows margin where the transistors fail.
     - The model takes the detector's two poles and the slicer delay against overdrive from block benches.
     - Not built yet: the model is on the pending list.
   * - R9
     - low
     - The correlator with addr 0x0000 and no carrier wakes 16 bits after reset, and the winner of clear against a match in one cycle was not stated.
     - wake needs a mark sampled since reset or clear, and a match in the cycle of clear wins.
     - Not built yet: the correlator is on the pending list, with these cases in its description.
   * - R10
     - low
     - Adding a root-2 image factor on top of referring through (2/pi) gm RL counts the image band twice.
     - No further factor is applied.
     - noise prints the held-state output density, the conversion gain used and the result. Run on the schematic in CI: 10.98 nV/rtHz at tt, which meets the stretch limit of 12 nV/rtHz.
   * - C1
     - high
     - A start-up circuit that never fires leaves the loop at zero current, which is already its final value when the ramp ends, so a settling time taken against the ramped run's own final value reads about 0 and passes.
     - startup takes its reference current from a separate operating-point run in the same deck, checks it against the design current, and prints the whole remaining time with started = 0 when the ramped current never reaches it. The planted fault startup_never_injects shows the row failing.
     - startup at every corner with both ramps, and the fault run. Run in CI: settle_us is at most 2.78 us (ss, 1 us ramp), and the fault run shows bias_startup failing with the start-up device's drain moved.
   * - C2
     - medium
     - The port table does not say whether addr[15] or addr[0] is the first bit on air, so a correlator and a transmitter can disagree while a bench written with the RTL passes.
     - addr[15] is the first bit received. The correlator's bench must check this with a fixed, asymmetric sequence typed out in time order (addr = 16'hB000 keyed as 1011 and then twelve spaces).
     - Not built yet: the rule is in the correlator's pending row.
