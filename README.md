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

Each block is one hand-written SPICE subcircuit in circuits/ with the kit's devices, junction areas on every MOS and a comment on each size.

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

RESULTS_TABLE

The operating points and headroom at the corner crossings are in doc/operating_points.rst, the design review's cases in doc/design_review.rst, and the design failures in doc/failures.rst. What is not met or not built yet is listed in signoff/pending.

## Use

The project needs the `signoff` command, ngspice and the SKY130 kit under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make rx      # whole receiver at typical, 1 mV burst, prints the five sampled bits
make test    # the checks that CI runs, then the open items
```

`make oppoints` runs the operating-point benches whose results are in doc/operating_points.rst, `make ifchain` measures the kw_if2 output at ss from 3 mV that the detslicer bench uses, and `make rx-timing` times one rx_burst run at ss.

Each bench in benches/ is a plain ngspice deck that signoff runs at every corner of its rows. While designing, one bench runs at one corner with `signoff sim signoff/receiver.toml BENCH --corner tt`.

## Run time

RUN_TIME
