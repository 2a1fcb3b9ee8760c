.subckt kw_mixer VDD VSS RFP RFN LOP LON IFP IFN IBIAS FAST

* bias diode
* one 16 um finger of the gm pair's L 1u device at 5 uA
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 40 kohm keeps the bias noise off the gates behind the 12 pF couplers
xrbp IBIAS GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=39
xrbn IBIAS GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=39
* FAST shorts both resistors, so that the gates and couplers charge from the diode in C/gm, not in 40k C.
* The gates sit near 0.45 V, so an NMOS with its gate at VDD conducts at every corner. A pair of
* equal minimum switches puts the same charge on both gates as FAST falls.
xfastp IBIAS FAST GATEP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm, under the diode's 1/gm
xfastn IBIAS FAST GATEN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling
* 12 pF is about 10 times W L Cox of a gm device
xcinp RFP GATEP sky130_fd_pr__cap_mim_m3_1 w=78 l=78
xcinn RFN GATEN sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* gm pair
* L 1u keeps gds/Id near 0.25/V for the LO droop
* 9 fingers against the diode's one give about 50 uA a side, because the pair's Vds sits above the diode's
xgmp CSP GATEP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=1 nf=9 ad=41.76 as=41.76 pd=293.2 ps=293.2
xgmn CSN GATEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=1 nf=9 ad=41.76 as=41.76 pd=293.2 ps=293.2

* switching quad
* wide enough that the on switch needs little overdrive at 0.7 VDD
xswpp IFN LOP CSP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xswpn IFP LON CSP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xswnp IFP LOP CSN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xswnn IFN LON CSN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* loads and output pole
xloadp VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=31.4
xloadn VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=31.4
xpolep IFP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xpolen IFN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends kw_mixer
