.subckt kw_bias VDD VSS IB_MIX IB_IF1 IB_IF2 IB_DET IB_SLC EN FAST

* beta multiplier, K = 4
* unit device, 2/1 at 5 uA: the current density that every gain device in the chain copies
xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four repeated units for K = 4, each with its own mismatch draw
xmn2a ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B, about 14.4 kohm for 5 uA at tt
xrb nsrc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61.6
* W/L 4 keeps the diode at 0.77 V at ss. L 4 gives pbias a quarter of the gate area of 32/8,
* so that the loop settles about four times faster after EN rises.
xmp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode on the K side
* The cascode pins ndrn near 0.3 V. Without it the DIBL of xmn2 follows VDD across only 70 mV
* of I*R_B, and the current moves 9% from 1.4 to 1.8 V.
* 8/1 keeps its Vgs low, so xmn2 stays 170 mV above Vdsat at ss
xmc pbias ncas ndrn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two eighths of the mirror unit, about 1.2 uA. With EN low ncas is held at VSS, and the feed charges
* ncas's gate and wiring (about 0.3 pF in the drawn cell) back to 0.9 V after EN rises. One eighth
* took 0.6 us to do so at ss in the drawn cell, and the cascode starved the K side meanwhile.
xmpc ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc2 ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long narrow standard-Vt diode puts ncas near 0.9 V, two fingers for the two feeds' current
xmnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc2 ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* Weak pull-up, under 0.15 uA once nbias is up. With EN low nbias is held at VSS, so the chain
* is fully on and precharges start, and the injector is armed for the next rise of EN.
xms2a start nbias pu1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2b pu1 nbias pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2c pu2 nbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a unit copy sinks 5 uA against the pull-up, so start sits at a few mV in operation
xms3 start nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pulls pbias down to inject, standard Vt for pA of leakage at ff, 70 C. L 2 slows the pull so that
* xms3 releases it before pbias falls far below its final level, which shortens the settling.
xms1 inj start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* opens the injector's path with EN low, minimum size
xmsw pbias EN inj VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable
* minimum inverter, four gates of load
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off state, minimum switches, since the nodes they hold carry only leakage with EN low
xoffp pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffn nbias ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc ncas ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* With EN low the outputs are pulled to VSS, so the blocks' input diodes and the mirrors behind
* them carry no multiple of the output devices' leakage. Minimum size: they sink only leakage.
xoffo1 IB_MIX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffo2 IB_IF1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffo3 IB_IF2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffo4 IB_DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffo5 IB_SLC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
* 1:1 copies of xmp2
xmpo1 IB_MIX pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo2 IB_IF1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo3 IB_IF2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo4 IB_DET pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo5 IB_SLC pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* turn-on timer
* cuts the timer's path from VDD with EN low, minimum size against 1 Mohm
xtsw rtop ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* about 1 Mohm and 2.3 pF, for a FAST of about 1.9 us at tt and 2.2 us at ss in the drawn cell,
* whose wiring on tc and on the inverters' nodes lengthens it by about a sixth, which leaves the IF
* stages' tail gates about a microsecond after the boost to settle on their diodes. Tapped at 0.35
* of R from tc for the end of the boost and at 0.15 of R for the end of the mixer's longer boost.
* The boost drives the IF stages' tail gates some 90 mV above their final voltage, and their filter
* keeps for 10 us whatever is left when FAST ends, so at ss the boost ends at about 0.8 us, which
* leaves the 0.27 us decay of that overshoot five time constants. From 0.3 of R the overshoot was
* still 1.6 mV, 3% of the tail current, when FAST ended at ss; from 0.4 the boost ended before the
* replica nodes had charged.
xrt1 rtop tap VSS sky130_fd_pr__res_high_po w=0.35 l=650
xrt2a tap tapm VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrt2b tapm tc VSS sky130_fd_pr__res_high_po w=0.35 l=150
xct tc VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* tc is discharged with EN low and held while the beta multiplier is dead, so that T_FAST runs
* from its start, minimum size
xtcr tc ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtch tc start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A strong pfet against a weak nfet puts the threshold near VDD - |Vtp|, a larger share of VDD at
* ff than at ss and 1.4 V, which takes the ratio of T_FAST at ss to ff from 1.53 (the RC's) to 1.3.
* The long nfet also holds the current through the inverter under 2 uA while tc ramps.
xtip tcr tc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtin tcr tc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbip tapr tap VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbin tapr tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip tapmr tapm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin tapmr tapm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Two minimum inverters after each of them, next to it, so that the weak long nfet drives one
* gate and a few fF; driving the trunks to the gates itself, it lengthened FAST by a third at ss
* in the drawn cell
xtb1p tcn tcr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb1n tcn tcr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtb2p tcb tcn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtb2n tcb tcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbb1p tapn tapr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbb1n tapn tapr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbb2p tapb tapn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbb2n tapb tapn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1p tapmn tapmr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb1n tapmn tapmr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb2p tapmb tapmn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2n tapmb tapmn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FAST is high while EN is low and until the timer ends, a NOR of ENB and tcb and an inverter.
* High with EN low, it holds the other blocks' gate filters bypassed, so their filtered gates
* follow their bias to VSS when EN falls instead of drawing current for a filter time constant,
* and the next turn-on starts from bypassed filters. Minimum gates.
xfpa fastp ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfpb fastb tcb fastp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfna fastb ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfnb fastb tcb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two fingers each side for the switches of the other blocks
xfop1 FAST fastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfop2 FAST fastb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfon1 FAST fastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfon2 FAST fastb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost, EN and tapb, minimum gates
xbpa boostb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpb boostb tapb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbna boostb EN boostn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbnb boostn tapb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbop boost boostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbon boost boostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mixer boost, EN and tapmb, minimum gates
xmpa mboostb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb mboostb tapmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna mboostb EN mboostn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb mboostn tapmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmop mboost mboostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmon mboost mboostb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* boost units
* Three unit copies on nbias feed the boost diode, so each boost unit adds about three times the
* output current while boost is high. The units hang from their own diode, so pbias carries
* none of their gate charge and the outputs fall back to 5 uA within 0.1 us when boost ends.
xbsa bsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsb bsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsc bsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum switch, 15 uA
xbsw pboost boost bsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the boost units off between boosts, minimum size
xbup pboost boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 12/1 at 15 uA is near the mirror's density, so the boost units keep the outputs' headroom,
* and short, since their ratio to the diode needs no precision
xbd pboost pboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the mixer's boost units, as the others, on a diode of their own that the mixer boost keeps on
* for longer, because the mixer's gates and 12 pF couplers hold most of the chain's charge (about
* 13 pC at ss) and its diodes below hold IB_MIX at its final voltage while they charge
xmbsa mbsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbsb mbsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbsc mbsrc nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbsw pmboost mboost mbsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbup pmboost mboost VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmbd pmboost pmboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* IB_MIX gets three of them, about nine times its current
xbo1a IB_MIX pmboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbo1b IB_MIX pmboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbo1c IB_MIX pmboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbo2 IB_IF1 pboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbo3 IB_IF2 pboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbo4 IB_DET pboost VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* IB_SLC takes no boost: the slicer has no filter or coupler to charge, and its current shows the
* beta multiplier's own restart

* mixer diodes for the boost
* Nine copies of kw_mixer's bias diode join IB_MIX while the mixer boost is high, so the node carries ten
* times the current in ten diodes: the couplers charge at ten times the rate and the node heads
* for its final voltage instead of overshooting it. When boost ends, the mixer's own diode sets the
* level that the gates settle to while FAST still bypasses their 40 kohm.
* the switch drops a few mV at 45 uA with its gate at VDD, in the diodes' drains, where the
* current barely depends on it
xbmsw IB_MIX mboost mixd VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one 16/1 finger of the mixer's bias diode each
xbmd1 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd2 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd3 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd4 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd5 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd6 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd7 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd8 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbmd9 mixd IB_MIX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
