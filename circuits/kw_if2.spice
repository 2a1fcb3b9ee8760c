.subckt kw_if2 VDD VSS INP INN OUTP OUTN IBIAS FAST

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

* turn-on bypass
* FAST shorts the two 1 Mohm filters, so that TG and CG settle on the diode and the replica in C/gm
* and hold their final voltage when the filters return. Both nodes sit at 0.65 to 0.9 V, where neither
* an NMOS nor a PMOS alone is sure to conduct at ss and 1.4 V, so each switch is a transmission gate.
xfastinvn fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter, minimum
xfastinvp fastb FAST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt PMOS
xtgn IBIAS FAST TG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm with its PMOS, 0.2 mV of injection on 10 pF
xtgp IBIAS fastb TG VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for the hole mobility
xcgn cm FAST CG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgp cm fastb CG VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast replica
* cm has about 100k behind it, so with CG on it the node would take 1.5 us a time constant. While
* FAST is high a copy of the chain at eight times the current and the same voltages drives cm, which
* divides that impedance by nine. The copy has a lift node of its own, because cmh and the pair's
* gates on it would hold cm up for a microsecond after kw_bias's boost.
xfastsw fastvdd fastb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source switch, full overdrive
xfastm1 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight mirror units
xfastm2 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm3 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm4 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm5 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm6 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm7 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastm8 fastcmh pref fastvdd VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfastlift fastcmh fastcm VSS sky130_fd_pr__res_high_po w=0.35 l=15.4 $ an eighth of xrlift
xfastr1 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight replica units
xfastr2 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr3 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr4 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr5 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr6 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr7 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastr8 fastcm fastcm fastrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastrs fastrs fastlow VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ an eighth of xrs, less the switch
xfastlowsw fastlow FAST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm at 20 uA
xcmn cm FAST fastcm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the bypass switches
xcmp cm fastb fastcm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* FAST also ties cmh to the copy's lift node, so that the pair's gate bias and its 5 pF bypass
* charge from the copy: from its 2.5 uA alone cmh took about 2 us at ss and held the pair's
* source, and with it the tail, low for a microsecond after FAST
xcmhn cmh FAST fastcmh VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmhp cmh fastb fastcmh VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kw_if2
