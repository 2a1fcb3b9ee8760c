# kedge-wake

kedge-wake is an on-off-keyed wake-up receiver IP on SKY130 for a wearable medical sensor patch. It keeps the patch's main radio off until a 400 MHz carrier, keyed at 2 Mb/s with the patch's address, arrives at its input. A rail-to-rail LO at 380 MHz drives a CMOS Gilbert mixer that converts the keyed carrier to a 20 MHz IF. Two AC-coupled, resistively loaded differential stages amplify the IF, a square-law detector turns its envelope into a voltage against a matched replica branch, and a slicer with hysteresis makes the bit that a flip-flop samples on the 2 MHz bit clock.

```
 RFP/RFN (100 ohm source)
     |
 +---v-----+   +--------+   +--------+   +----------------+   +-----------+   +-----+
 | kw_mixer |-->| kw_if1 |-->| kw_if2 |-->| kw_det         |-->| kw_slicer |-->| DFF |--> bit
 +---^-----+   +--------+   +--------+   |  detector      |   +-----------+   +--^--+
     |                                   |  replica <-ITH |                      |
  LOP/LON 380 MHz, 0 to VDD              +----------------+                   CLK 2 MHz
 kw_bias: beta multiplier and start-up, one current output to each block, EN and the turn-on timer
 EN high runs the chain; EN low turns every branch off, opens ITH and holds DOUT low
```

## Results

Each figure names the run that made it and the netlist. "CI" is the run of `.ci/run` on a clean clone described under Run time, and the corners are tt (1.8 V, 27 C), ss (1.4 V, 0 C, high resistors and capacitors) and ff (1.8 V, 70 C, low resistors and capacitors). "Extracted core" means kw_bias, kw_mixer and kw_if1 extracted, with the rest on the schematic.

| Row | Limit | Result | Where | Netlist | Run |
|---|---|---|---|---|---|
| Burst 1011 at 1 mV, bit errors | 0 | 0 at the nominal draw, least slicer margin 12.2 mV at one carrier phase; fails in some mismatch draws, which no row runs (below) | tt | extracted core | CI, rx_burst |
| Burst 1011 at 3 mV, bit errors | 0 | 0 at every corner, least margin 22.2 mV (ff) | tt, ss, ff | extracted core | CI, rx_burst |
| Burst 1011 at 3 mV, share of 40 mismatch draws decoded | at least 0.95 | 1 (40 of 40) | ss | extracted core | CI, rx_burst |
| Detector and slicer, share of 40 mismatch draws resolved | at least 0.95 | 1 (40 of 40) | ss | schematic of kw_det and kw_slicer | CI, detslicer |
| Mixer conversion gain at 20 MHz | at least 4 dB | 10.94 dB (ss) to 12.05 dB (tt) | tt, ss, ff | extracted core | CI, mixer |
| Gain change, LO high level from VDD to 0.7 VDD | under 1 dB | 0.75 dB at most (ss) | tt, ss, ff | extracted core | CI, mixer |
| Supply power, LO source excluded | at most 1.0 mW | 0.686 mW | tt, 1 mV | extracted core | CI, rx_burst |
| Input-referred noise at 20 MHz (stretch) | at most 12 nV/rtHz | 12.08 nV/rtHz, missed | tt | extracted core | CI, noise |
| Bias settling after a supply ramp of 1 us or 100 us | at most 10 us | 6.26 us at most (ss, 1 us ramp) | tt, ss, ff | extracted core | CI, startup |
| Beta-multiplier return ratio | at most -2 dB | -4.69 dB at most (ff) | tt, ss, ff | extracted core | CI, bias_loop |
| DET - REF per mV of supply ripple, 100 kHz to 10 MHz (own) | at most 0.1 mV/mV | missed at ff, open: 0.107 mV/mV with a 3 mV mark (ff), 0.097 (ss), 0.089 (tt); 0.047 mV/mV with no carrier (ss) | tt, ss, ff | extracted core | CI, det_supply |
| Settling of DET - REF after the LO starts (own) | at most 1 us | 0 us, DET - REF stays within 1.2 mV | tt, ss, ff | extracted core | CI, lo_start |
| The same over 40 mismatch draws (own) | at most 1 us in every draw | 0.606 us at most | ss | extracted core | CI, lo_start |
| Slicer decision at 10 mV after a 300 mV overload (own) | at most 50 ns | 37.1 ns at most (ss) | tt, ss, ff | schematic of kw_det and kw_slicer | CI, detslicer |
| Model against transistors, gain from mixer input to kw_if2 output at 20 MHz | within 1.5 dB | 0.019 dB (tt), 0.019 dB (ss), 0.023 dB (ff) | tt, ss, ff | model, and extracted core | CI, model (ss: make model-params) |
| Correlator bench around the model, failed checks | 0 | 0 of 1,468 | model fitted on the extracted core at ss | RTL | CI, logic |
| Unknown outputs after reset in Icarus | 0 | 0 of 200 cycles | | RTL | CI, logic |
| Routing violations of the correlator | 0 | 0 | sky130hd | routed | CI, flow |
| Setup and hold slack, ss_100C_1v40 and ff_n40C_1v95, 5% derate | 0 ns or more | 392.2 ns setup (slow), 0.226 ns hold (fast) | sky130hd | routed | CI, flow |
| Least carrier that the model decodes (own) | at most 1 mV | 0.941 mV | tt | model | CI, model |
| Model against transistors, detector's fit error over eight amplitudes (own) | at most 10% | 3.81% (tt), 4.11% (ss), 3.22% (ff) | tt, ss, ff | model and schematic of kw_det | CI, model (ss: make model-params) |
| Model against transistors, slicer's decision-time fit error (own) | at most 20% | 4.17% (tt), 3.72% (ss), 3.70% (ff) | tt, ss, ff | model and schematic of kw_slicer | CI, model (ss: make model-params) |
| Model against transistors, least margin of the 3 mV burst (own) | within 3 mV | 1.15 mV (model 28.48 mV, transistors 27.33 mV) | ss | model and extracted core | CI, model |
| Committed parameters of the correlator's bench against the fit (own) | at most 1 tolerance | 0.002 tolerances: model/parameters_ss.txt is this fit | ss | model | CI, model |
| Turn-on from EN: currents within 2%, DET - REF within 2 mV, worst of two turn-ons (own) | at most 3 us | 2.53 us at most (ss); 2.00 us (tt), 1.70 us (ff) | tt, ss, ff | extracted core | CI, turn_on |
| The same over 40 mismatch draws, one turn-on (own) | at most 3 us in every draw | missed, open: 2.47 to 2.96 us in 33 of 40 draws; 3.08 to 3.36 us in draws 25, 26, 14, 34, 24 and 9, and never within the 3.5 us record in draw 1 | ss | extracted core | CI, turn_on |
| Bias output back within 2% after EN low for 5 us (own) | at most 1 us | 0.88 us at most (ss); 0.58 us (tt), 0.55 us (ff) | tt, ss, ff | extracted core | CI, bias_enable |
| Supply current with EN low, a millisecond after a window (own) | at most 2 uA | 1.42 uA at most (ff); 22 nA (tt), 1.4 nA (ss) | tt, ss, ff | extracted core | CI, listen |
| Threshold source's current with EN low (own) | at most 100 nA | 19.8 nA at most (ff); 0.17 nA (tt) | tt, ss, ff | extracted core | CI, listen |
| Listening power, a 6.5 us window every 7.8 ms (own) | at most 1 uW at tt, 5 uW at ff | 0.719 uW (tt), 3.46 uW (ff) | tt, ff | extracted core | CI, listen |
| Wake after turn-on under a carrier preamble, 3 mV, bit errors (own) | 0 | 0 at every corner, least slicer margin 21.8 mV (ff) | tt, ss, ff | extracted core | CI, wake |
| The same at 1 mV (own) | 0 | 0 at the nominal draw, least slicer margin 11.7 mV at one carrier phase (below) | tt | extracted core | CI, wake |

The supply power is 0.400 mW at ss and 0.922 mW at ff with the 3 mV burst (CI, rx_burst). The noise row is a stretch row and gates nothing. It read 10.98 nV/rtHz on the schematic in the CI run before the core was drawn. The bench refers the output noise through the conversion gain, and the extracted mixer's gain is 0.8 dB below its schematic's at tt.

The rows marked as the project's own are in signoff/receiver.toml, outside the locked limits. Six planted faults, each a patch in tests/faults/ applied to a copy, must fail their rows in CI: startup_never_injects (bias_startup), bias_rearm_lost (bias_enable_settle, the start-up's injector switch on the wrong polarity of EN, in the schematic and the layout script), if2_load_half (model_sensitivity, through the model's fit of kw_if2), kw_corr_bit_order and kw_corr_clear_keeps_mark (logic_bench), and, in signoff/core.toml, quad_half_on_lon (LVS of kw_mixer). Each was caught in the CI run.

The mismatch rows use 40 fixed-seed draws at ss. Their least margins in the CI run are below, with the extracted core in rx_burst and lo_start and the schematic of kw_det and kw_slicer in detslicer:

| Row | Least margin | Draw | Next |
|---|---|---|---|
| Burst 1011 at 3 mV decoded | 21.1 mV at the slicer input | 7 | 21.5 mV (draw 8) |
| Detector and slicer resolved | 20.8 mV at the slicer input | 7 | 20.9 mV (draw 8) |
| Settling after the LO starts | 0.394 us under the limit (0.606 us) | 7 | 0.399 us (draw 37) |

At the corner crossings that the specification's ranges allow, rx_burst at 3 mV decoded 1011 with a least margin of 20.3 mV at ss, 0 C, 1.4 V with low passives and 28.8 mV at ff, 70 C, 1.4 V with high passives (make crossings, extracted core). The operating points at the corners and crossings are in doc/operating_points.rst, the review cases in doc/design_review.rst, and the design failures in doc/failures.rst. signoff/pending, the list of what is not met or not built, holds two rows: the turn-on over the 40 mismatch draws at ss (below), and the detector's supply rejection with a mark at ff, where the chain's own low-frequency path gives 0.107 mV/mV on the schematic core as well as the extracted one (doc/failures.rst). The noise row is a stretch row and is missed, as stated above.

The slicer's decision time meets its row at the nominal draw only. Over the 40 draws at ss (CI, detslicer, schematic of kw_det and kw_slicer) the decision time at 10 mV overdrive is within 50 ns in 23 draws and 50.6 to 146 ns in 15. In the other 2 draws the slicer does not trip on the rising 10 mV step at all, because that draw's offset and hysteresis together exceed 10 mV, and it trips only at the next 300 mV step. Every draw still resolves the keyed tone, and after a mark the first slicer's output falls at least 98.6 ns before the space sample (draw 39).

The 1 mV burst at tt is decoded at the nominal draw. In mismatch draws at tt it fails in some: the detector's step at 1 mV is small against a draw's slicer offset and hysteresis, the slicer does not trip during a mark, and every mark reads as a space. No row runs 1 mV with mismatch, so no run of the project's own gives a figure for it. The slicer margins at 1 mV, of the transistors (rx_burst, wake) and of the model, are REF - DET at the clock edges at one phase of the carrier. During a mark the square-law detector leaves a ripple at twice the IF, 40 MHz, on REF - DET; every clock edge falls at the same phase of it, and that phase moves with the carrier's. At 1 mV the ripple is a large part of the margin, so these margins are not the least margin over the carrier's phase.

## Design

Two choices set the design apart, and neither needs trim. The bias is a constant-gm beta multiplier, and every gain-setting device copies the current density of its unit device, so each gm follows 1/R_B and every stage gain is a ratio of like res_high_po resistors times a device count. The detector is referred to its own replica, a matched pair with no input that shares the detector's tail and load type, so its DC point, supply and temperature drift cancel, and only mismatch and the threshold current remain.

The gain ratio holds to 1.4 dB over the corners on the schematic and 1.7 dB with the drawn core. The gain from the mixer input to kw_if2's output at 1 mV is 40.8 dB at tt, 39.4 dB at ss and 40.6 dB at ff on the schematic, and 39.6, 37.9 and 39.2 dB with the extracted core (ifchain). The mixer alone gives 12.86, 12.06 and 12.73 dB on the schematic (mixer), so it carries 0.8 dB of the spread and the two IF stages about 0.6 dB. The mixer's gm pair runs in weak inversion (0.35 uA/um) with no tail, so its current follows the LO's high level, which is the supply, and its gain drops at ss with the 1.4 V supply. The attempts to close that gap are in doc/failures.rst.

## Blocks

Each block is one hand-written SPICE subcircuit in circuits/ with the kit's devices, junction areas on every MOS and the reasons for its sizes in comments.

| Block | Ports | Contents |
|---|---|---|
| kw_bias | VDD VSS IB_MIX IB_IF1 IB_IF2 IB_DET IB_SLC EN FAST | Beta multiplier (K = 4) on res_high_po with an NMOS cascode, start-up armed again whenever EN is low, pfet_01v8_lvt mirror outputs of 5 uA at tt pulled to VSS with EN low, and the turn-on timer: about 1 Mohm and 2.3 pF started when the bias runs, giving FAST (high with EN low and for about 1.8 us after the bias starts at tt), a boost of the outputs and a longer boost of IB_MIX with nine copies of the mixer's bias diode |
| kw_mixer | VDD VSS RFP RFN LOP LON IFP IFN IBIAS FAST | 12 pF MIM input couplers, pseudo-differential nfet_01v8_lvt gm pair of L 1 um, wide lvt quad, res_high_po loads, MIM output pole; FAST shorts the gates' 40 kohm bias resistors |
| kw_if1, kw_if2 | VDD VSS INP INN OUTP OUTN IBIAS FAST | MIM couplers, nfet_01v8_lvt pair (14/1, the bias unit's density) on a cascoded 70 uA tail whose gate and cascode gate are filtered against supply ripple, input common mode from a replica chain, res_high_po loads of 15 kohm (kw_if1) and 16 kohm (kw_if2); FAST bypasses both filters through transmission gates and drives the replica nodes from a copy at eight times the current |
| kw_ifamp | VDD VSS INP INN OUTP OUTN IB1 IB2 FAST | kw_if1 and kw_if2 with estimated wire loads |
| kw_det | VDD VSS INP INN ITH DET REF IBIAS EN FAST | MIM couplers, square-law pair and replica pair on one 40 uA tail in an isolated p-well, replica gates coupled from copies of kw_if2's load so that they follow supply ripple, equal res_high_po loads, two matched RC sections on each output, ITH mirrored 10 to 1 into the replica's load behind a transmission gate that EN opens; FAST ties the gates to their bias, driven by a copy at four times the current |
| kw_slicer | VDD VSS INP INN OUT IBIAS EN | NMOS pair on a 20 uA tail under lvt diode loads with a cross-coupled pair 1.25 times the diodes (about 5 mV of hysteresis each side), second stage, rail-to-rail buffer. OUT is high when INP is above INN, and EN low holds it low |
| kw_rx | VDD VSS RFP RFN LOP LON ITH DOUT EN | The chain, with estimated wire loads between blocks. The slicer's INP is REF and INN is DET |
| kw_corr | clk rst_n din addr[15:0] clear wake | The correlator in rtl/kw_corr.sv: reset and din synchronisers, a 16-bit record with addr[15] as the first bit received, a guard that needs one mark since reset or clear, and wake held until clear, with a match beating clear only on the edge where it first holds |

ITH takes about 17 uA from a source with 1 Mohm in parallel. The detector mirrors a tenth of it into the replica's load, which sets the threshold step of about 25 mV.

## Drawn core

kw_bias, kw_mixer and kw_if1 are drawn by layout/core.py, a klayout.db script that places devices written by the kit's Magic generator at build time and does the matching and wiring itself. The gm pair, the quad and the IF pair are common-centroid or interdigitated with dummies, the load resistors and couplers are matched in pairs, and every port is labelled on metal in the top cell. `make layout` writes build/gds/, and `make layout-png` draws doc/core_layout.png. No GDS is committed.

| Cell | Area | Devices matched by LVS | Wiring capacitance |
|---|---|---|---|
| kw_bias | 29,838 um^2 | 95 | 2,134 fF |
| kw_mixer | 24,172 um^2 | 27 | 1,553 fF |
| kw_if1 | 43,612 um^2 | 47 | 1,302 fF |

The three cells take 97,622 um^2. Each has zero DRC errors in KLayout and in Magic and an LVS match (CI, signoff/core.toml). kw_if1 grew from about 16,700 um^2 when its tail was cascoded, mostly for the two 1 Mohm filter resistors and the four gate capacitors, and again for the FAST bypass, fast replica and switches. kw_bias grew from 19,586 um^2 with its enable, mostly for the turn-on timer's 34 um MIM capacitor and 1 Mohm resistor, which stand right of its trunks with R_B, and the nine copies of the mixer's bias diode for the boost. Every bench of signoff/receiver.toml simulates these three cells from their extracted netlists (capacitance only), and kw_if2, kw_det and kw_slicer from their schematics with estimated wire loads.

![drawn core](doc/core_layout.png)

## Model and correlator

model/ holds a real-number SystemVerilog model of the chain, one module a block, sampled every 0.5 ns and run in Icarus: the mixer's conversion gain and its droop with the LO level, each IF stage's gain, coupling corner, output pole and limiting, the detector's square law with its saturation and two poles on each of DET and REF, the threshold step, and the slicer's hysteresis and its decision time against overdrive, with the input-referred noise as a seeded source. The model bench (model/characterise.py, a command bench of signoff/receiver.toml) simulates the blocks at each corner through signoff's netlists, fits every parameter (model/fit.py), and compares the model's gain from the mixer input to kw_if2's output at 20 MHz with the transistors'. It also sweeps the 1011 burst against the carrier amplitude, which the transistors are too slow to do in CI. The parameters, their fits and the curves are in doc/datasheet.rst, and the budget from 3 mV to the slicer's margin in doc/error_budget.rst.

The correlator's testbench (benches/logic/correlator_tb.sv) drives kw_corr from the model's slicer output, with the model's parameters fitted at ss (model/parameters_ss.txt, written by `make model-params`), and checks wake on every clock, with the clock rising at mid-bit. Its reference is worked out from the keyed bits and the clears alone, with the fixed latency of a keyed bit reaching the record two edges after the edge in its own bit period, and holds no copy of the correlator's registers. Its cases are 16'hB000 keyed as 1011 and twelve spaces in time order, 16'h0000 over 40 quiet bits, 16'h0000 after one mark, after a mark and a clear, and after a mark that reaches the record on the clearing edge, clear in the match cycle and after wake, clear while 16'h0000 still matches in silence and while 16'hFFFF still matches under 40 bits of carrier, 16'hFFFF cleared in its match cycle, a 15-bit partial address, every single-bit neighbour of 16'hB5A3, and 20 seeded random addresses, each followed by a different random word, at 1.2 to 4 times the model's sensitivity with the model's noise on. A second testbench checks wake for X or Z on every clock after reset. flow/run.sh takes kw_corr through the stock OpenROAD flow on sky130hd and times it at ss_100C_1v40 and ff_n40C_1v95 with a 5% derate.

## Power-down, turn-on and start-up

EN is a VDD-level input, active high. With EN low every bias branch is off and kw_bias pulls its outputs to VSS, the beta multiplier's start-up is armed again for the next rise, kw_det's transmission gate opens the threshold current's path so that the host's source carries none, and DOUT is held low. The off current a millisecond after a listen window is 22 nA at tt, 1.4 nA at ss and 1.42 uA at ff and 70 C, and 19.8 nA of it at most flows from the threshold source (CI listen, extracted core). The host's threshold current in the benches where EN moves comes from a pfet_01v8_lvt mirror on the receiver's supply, whose compliance ends at the supply, so an open switch means no current.

When EN rises, kw_bias's timer (about 1 Mohm and 2.3 pF) starts as soon as the beta multiplier runs, and FAST bypasses the IF stages' and the detector's gate filters and the mixer's gate resistors for about 1.8 us at tt, while copies at four to eight times the current drive the replica nodes and a boost charges the couplers. With the LO and ITH starting with EN and no carrier, every current is within 2% of its final value and DET - REF within 2 mV of its quiet value after 2.00 us at tt, 2.53 us at ss and 1.70 us at ff (CI turn_on, extracted core, the second turn-on after 5 us with EN low included). Over the 40 mismatch draws at ss this is not yet met: 33 draws take 2.47 to 2.96 us, six take 3.08 to 3.36 us, five of them held by the mixer's current and one (draw 25) by the detector's, and in draw 1 the detector's current is still outside its band at the end of the 3.5 us record (CI turn_on); the row is open on signoff/pending. Two changes simulated on a copy, an earlier end of the mixer's boost and a larger gate-bias mirror in kw_det, brought it to 38 of 40 draws, the other two at 3.05 and 3.02 us, and were not taken into this design (doc/failures.rst). The timer is held while the start-up node is high, so after EN rises it counts from the bias running; with EN tied high through a supply ramp that does not hold at ss and ff (below).

Listening, the receiver is on for a 6.5 us window every 7.8 ms: 0.5 us for the host's clocks, 1 us for the scheduler's synchroniser, six turn-on bits and four listen bits. One window with no carrier costs 5.30 nJ at tt, and the average supply power is 0.719 uW at tt, 0.370 uW at ss and 3.46 uW at ff (CI listen, extracted core). It counts the receiver's supply and the host's threshold mirror, fed from it, and not the host's LO, reference or logic. The scheduler and the correlator's second record are later work. The wake bench turns the receiver on under a carrier preamble and then checks that a space and 1011 are decoded by kit flip-flops on either edge of a bit clock that starts with EN: at 3 mV every corner decoded every sample with no error, with a least slicer margin of 21.8 mV at ff, and at 1 mV at tt, at the nominal draw, with 11.7 mV at one carrier phase (CI wake, extracted core).

The bias starts by itself within 6.26 us (ss, 1 us ramp) of the end of a supply ramp with EN tied high (CI startup, extracted core). With EN tied high, though, a fast ramp at ss and ff first leaves the beta multiplier in a state of nearly no current in which the start-up has already released the timer, so FAST runs out before the bias starts: after a 1 us ramp the IF stages' currents settle after 3.2 us at tt but 63.5 us at ss and 44.6 us at ff (make powerup, extracted core, run once outside CI). A host that ties EN high waits about 70 us after the ramp before it relies on a decode at ss; one that takes EN low and then high once the supply is up gets the turn-on above. This is open; the changes tried are in doc/failures.rst.

The LO must run before a burst can be decoded. When the LO starts, the mixer's output offset steps onto the AC-coupled IF chain. The time from LO start until DET - REF is back within 2 mV of its final value, with no carrier, is 0 at tt, ss and ff at the nominal draw, where DET - REF stays within 1.2 mV of its final value, and at most 0.606 us over the 40 draws at ss (draw 7) (CI, lo_start, extracted core). The rx_burst bench runs the LO for 1 us before its record starts.

## Use

The project needs the `signoff` command, ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3, and the SKY130 kit under $PDK_ROOT. `make plots` also needs matplotlib. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make rx      # whole receiver at typical, 1 mV burst, prints the five sampled bits
make test    # the checks that CI runs, then the open items
```

`make model` runs the model bench at tt, ss and ff, `make model-params` rewrites model/parameters_ss.txt from it, `make logic` runs the correlator's testbench and reset test, `make corr-flow` the correlator's flow, `make unit` the short tests of the fitting, measuring and flow-reading code, `make slicer-mismatch` the slicer's trip points over the 40 draws at ss, and `make plots` draws doc/plots/ from the last `signoff run`. `make oppoints` runs the operating-point benches whose results are in doc/operating_points.rst, `make crossings` runs them and the 3 mV burst at the corner crossings, `make op-tables` prints that document's tables from the two runs' logs, `make powerup` times the chain's power-up, `make ifchain` measures the kw_if2 output at ss from 3 mV that the detslicer bench uses, and `make rx-timing` times one rx_burst run at ss.

Each bench in benches/ is a plain ngspice deck that signoff runs at every corner of its rows. While designing, one bench runs at one corner with `signoff sim signoff/receiver.toml BENCH --corner tt`.

## Run time

The CI run of `.ci/run` for this design, on a clean clone with an empty HOME and 8 cores, took 1 h 11 min (14:51:15 to 16:02:19), against an aim of 30 minutes, and exited 0. signoff/core.toml ended SIGNOFF PASS, `make rx` on its own fresh clone decoded 1011 at 1 mV, and signoff/receiver.toml ended SIGNOFF OPEN: 31 of its 33 rows passed, its five planted faults were each caught, and the two rows that failed are those on signoff/pending, the turn-on over the mismatch draws and the detector's supply rejection with a mark at ff. The receiver's rows took 4,048 s and its faults 212 s. The benches share the 8 cores, so their spans overlap, and the run is bound by the sum of ngspice time: 30,705 s in all, of which rx_burst's 44 runs took 9,483 s (the longest 292 s, at ff), turn_on's 43 runs 7,484 s (571 to 747 s for the two turn-ons at each corner, 115 to 165 s a draw), detslicer's 43 runs 6,195 s, lo_start's 43 runs 3,837 s and wake's four runs 2,345 s (the longest 641 s, at ff). The two CI runs before this one did not finish within the 7,200 s that a landing allows (doc/failures.rst). turn_on and lo_start, which carry no carrier, now leave the step to the truncation error under a 1 ns cap, and rx_burst and wake step under a 100 ps cap. detslicer, unchanged, took 6,195 s here against 12,641 s in the CI run before, so this host ran ngspice about twice as fast that day; at one speed, the caps brought turn_on's and lo_start's ngspice time to about 48% of what it was at 50 ps, wake's to about 65% and rx_burst's to about 76%, and the whole to about 65%. Every row and every draw stays in CI; none was moved to a make target. The figures of the README, the datasheet and doc/design_review.rst marked CI come from this run, on the design of the commit it cloned; what was committed after it changes documents, comments and the datasheet's plots only.
