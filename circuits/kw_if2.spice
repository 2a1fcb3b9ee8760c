.subckt kw_if2 VDD VSS INP INN OUTP OUTN IBIAS

* bias diode and tail
* L 1u on the mirror keeps the tail current within a few percent over its Vds
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The tail gate is filtered below 20 kHz, because the supply ripple that the bias current
* carries would otherwise modulate the gain and reach the detector as a change of its mark step.
xrfilter IBIAS TG VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm
xcfilter VSS TG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gate capacitor, about 10 pF; TG sits a Vgs above VSS, so the channel is inverted
* 14 fingers of the diode give the 70 uA tail
xtail tail TG VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12
* The input common mode follows the supply ripple above the coupler corner. The cascode,
* with its gate on a filtered copy of the replica node, keeps that ripple off the tail's Vds,
* so the tail current, and with it gm, does not move with the supply.
xrcg cm CG VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm
xccg VSS CG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 10 pF
xcascode src CG tail VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ the pair's density, so its Vgs is the replica's

* input pair
* seven of kw_bias's 2/1 lvt unit at its 2.5 uA/um, so gm follows 1/R_B like the unit's
xinp OUTN GATEP src VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xinn OUTP GATEN src VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

* loads
* about 16 kohm at 230 ohm/um, a little over kw_if1's, for the gain that the detector's input network takes
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=70
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=70

* input coupling
* 1.5 pF against 70 kohm keeps the corner under 1.6 MHz
xcinp INP GATEP sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn INN GATEN sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrbp cmh GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=69.5
xrbn cmh GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=69.5

* common-mode replica
* half the diode's width sinks 2.5 uA from the pmos mirror
xsink pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the supply barely moves the current
xpmirror cmh pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.5 uA through 130 kohm lifts the pair's gates about 0.3 V above the cascode's gate, which
* is the cascode's Vds, so it stays 110 mV out of triode at ss
xrlift cmh cm VSS sky130_fd_pr__res_high_po w=0.35 l=130
* the pair's device type, length and current density
xreplica cm cm rs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 uA through 88 kohm adds about 0.22 V for the tail's Vdsat and margin
* with the constant-gm bias current the drop follows the tail's overdrive over corners
xrs rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.5

* replica bypass
* Both nodes carry common mode only, so the gate capacitors cost no signal.
xbypass VSS cm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 5 pF
xbypassh VSS cmh VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

.ends kw_if2
