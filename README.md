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
 kw_bias: beta multiplier and start-up, one current output to each block
```

Two choices set the design apart, and neither needs trim. The bias is a constant-gm beta multiplier, and every gain-setting device copies the current density of its unit device, so each gm follows 1/R_B and every stage gain is a ratio of like res_high_po resistors times a device count. The detector is referred to its own replica, a matched pair with no input on the same gate bias and an equal load, so its DC point, supply and temperature drift cancel, and only mismatch and the threshold current remain.

## Blocks

Each block is one hand-written SPICE subcircuit in circuits/ with the kit's devices, junction areas on every MOS and the reasons for its sizes in comments.

| Block | Ports | Contents |
|---|---|---|
| kw_bias | VDD VSS IB_MIX IB_IF1 IB_IF2 IB_DET IB_SLC | Beta multiplier (K = 4) on res_high_po with an NMOS cascode, start-up, pfet_01v8_lvt mirror outputs of 5 uA at tt |
| kw_mixer | VDD VSS RFP RFN LOP LON IFP IFN IBIAS | 12 pF MIM input couplers, pseudo-differential nfet_01v8_lvt gm pair of L 1 um, wide lvt quad, res_high_po loads, MIM output pole |
| kw_if1, kw_if2 | VDD VSS INP INN OUTP OUTN IBIAS | MIM couplers, input common mode from a replica of Vgs plus the tail's Vdsat, NMOS pair on a 10 to 1 mirror tail, res_high_po loads |
| kw_ifamp | VDD VSS INP INN OUTP OUTN IB1 IB2 | kw_if1 and kw_if2 with estimated wire loads |
| kw_det | VDD VSS INP INN ITH DET REF IBIAS | MIM couplers, square-law pair and replica pair, equal res_high_po loads, two matched RC sections on each output, ITH mirrored 10 to 1 into the replica's load |
| kw_slicer | VDD VSS INP INN OUT IBIAS | NMOS pair under lvt diode loads with a cross-coupled pair 1.17 times the diodes (about 5 mV of hysteresis each side), second stage, rail-to-rail buffer. OUT is high when INP is above INN |
| kw_rx | VDD VSS RFP RFN LOP LON ITH DOUT | The chain, with estimated wire loads between blocks. The slicer's INP is REF and INN is DET |

ITH takes about 17 uA from a source with 1 Mohm in parallel. The detector mirrors a tenth of it into the replica's load, which sets the threshold step of about 25 mV.

## Results

Every figure below comes from the schematic with the kit's models (no layout is drawn yet). Each names the bench and the run that made it. "CI" is `signoff run signoff/receiver.toml`, and the corners are tt (1.8 V, 27 C), ss (1.4 V, 0 C, high resistors and capacitors) and ff (1.8 V, 70 C, low resistors and capacitors).

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| Burst 1011 at 1 mV, bit errors | 0 | 0, least slicer margin 23.3 mV | tt | CI, rx_burst |
| Burst 1011 at 3 mV, bit errors | 0 | 0 at every corner, least margin 21.0 mV (ff) | tt, ss, ff | CI, rx_burst |
| Burst 1011 at 3 mV, share of 40 mismatch draws decoded | at least 0.95 | 1 (40 of 40), least margin 21.6 mV | ss | CI, rx_burst |
| Detector and slicer, share of 40 mismatch draws resolved | at least 0.95 | 1 (40 of 40), least margin 25.1 mV | ss | CI, detslicer |
| Mixer conversion gain at 20 MHz | at least 4 dB | 11.2 dB (ff) to 13.6 dB (ss) | tt, ss, ff | CI, mixer |
| Gain change, LO high level from VDD to 0.7 VDD | under 1 dB | 0.62 dB at most (ss) | tt, ss, ff | CI, mixer |
| Supply power, LO source excluded | at most 1.0 mW | 0.543 mW | tt, 1 mV | CI, rx_burst |
| Input-referred noise at 20 MHz (stretch) | at most 12 nV/rtHz | 10.98 nV/rtHz | tt | CI, noise |
| Bias settling after a supply ramp of 1 us or 100 us | at most 10 us | 2.78 us at most (ss, 1 us ramp) | tt, ss, ff | CI, startup |
| Beta-multiplier return ratio | at most -2 dB | -4.6 dB at most (ff) | tt, ss, ff | CI, bias_loop |
| Model against transistors | within 1.5 dB | not built | | |
| Correlator bench, reset test and flow | | not built | | |

The supply power is 0.327 mW at ss and 0.764 mW at ff with the 3 mV burst (CI, rx_burst). The mixer and kw_if1 rows are held to the schematic until the core is drawn and extracted.

The operating points and headroom at the corner crossings are in doc/operating_points.rst, the design review's cases in doc/design_review.rst, and the design failures in doc/failures.rst. What is not met or not built yet is listed in signoff/pending.

## Start-up

The bias starts by itself within 2.8 us of the end of a supply ramp (CI, startup, schematic). The LO must then run before a burst can be decoded. When the LO starts, the mixer's output offset steps onto the AC-coupled IF chain, and the slicer can read a mark for up to about 0.6 us. That figure was read from a copy of the CI rx_burst deck for one mismatch draw at ss (draw 37) on the schematic and is not characterised over corners. The rx_burst bench runs the LO for 1 us before its record starts.

## Use

The project needs the `signoff` command, ngspice and the SKY130 kit under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make rx      # whole receiver at typical, 1 mV burst, prints the five sampled bits
make test    # the checks that CI runs, then the open items
```

`make oppoints` runs the operating-point benches whose results are in doc/operating_points.rst, `make ifchain` measures the kw_if2 output at ss from 3 mV that the detslicer bench uses, and `make rx-timing` times one rx_burst run at ss.

Each bench in benches/ is a plain ngspice deck that signoff runs at every corner of its rows. While designing, one bench runs at one corner with `signoff sim signoff/receiver.toml BENCH --corner tt`.

## Run time

The last CI run (`.ci/run` on a clean clone, with an empty HOME) took 8 min 8 s of wall time on 8 cores and ended SIGNOFF OPEN, with every failing item on signoff/pending. The longest bench is rx_burst, whose 44 runs took 3,560 s of ngspice time, the longest single run 92 s. An earlier CI run of the same benches, with other work on the machine, took 11 min 37 s. One rx_burst run at ss with the 3 mV burst (`make rx-timing`, run alone) took 91.5 s in ngspice on one thread and 93.0 s of CPU time in all, with 161,501 accepted time points.
