.subckt kw_det VDD VSS INP INN ITH DET REF IBIAS EN FAST

* tail
* The detector and replica pairs share one tail, so a common-mode move of all four gates
* moves the common source with it and leaves both branch currents alone, in a mark as in
* a space. The supply ripple that kw_if2's output carries onto GP, GN and MID cancels.
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit at 5 uA
xmtail SRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight units, 20 uA a branch

* gate bias
xmsink PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 2.5 uA
xmpd PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpm GB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg GB GB GS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ a quarter of a pair device at a quarter of its current
xrgs GS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.5 $ about 0.22 V for the tail's vdsat and margin
* 150k against the 2 pF couplers puts the input corner near 0.9 MHz. Supply ripple on kw_if2's
* output common mode below that reaches the common source reduced, and with it the tail current
* change that a mark splits unevenly. A lower value loads kw_if2 at 20 MHz and costs the 1 mV mark.
xrbp GB GP VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150k
xrbn GB GN VSS sky130_fd_pr__res_high_po w=0.35 l=150

* replica gate
* MID carries the two replica gates and copies the network of each detector gate at twice
* the scale: 4 pF from a copy of kw_if2's load and 75k to GB. It then follows the supply
* ripple that kw_if2's output common mode carries onto GP and GN, and the links only carry
* the slow common-mode shift that a mark makes. Every mV between MID and the gates shows
* about five times on DET - REF.
xrmp GP MID VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150k, a light load on the 20 MHz input
xrmn GN MID VSS sky130_fd_pr__res_high_po w=0.35 l=150
xrbm GB MID VSS sky130_fd_pr__res_high_po w=0.35 l=75
xrq1 VDD Q1 VSS sky130_fd_pr__res_high_po w=1.41 l=70 $ kw_if2's load
xrq2 VDD Q2 VSS sky130_fd_pr__res_high_po w=1.41 l=70
xcq1 Q1 MID sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcq2 Q2 MID sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Each copy node also carries a small capacitor for the pair's drain and overlap on kw_if2's
* output. It was sized in the supply-ripple bench, where MID otherwise follows the ripple above
* 3 MHz more closely than the detector gates do.
xcqa Q1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
xcqb Q2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* input coupling
xccp INP GP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, seven times the detector gate
xccn INN GN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* isolated p-well
* Both pairs sit in one p-well in deep n-well, tied to SRC, so the common source follows
* the gates without body effect and the replica gate capacitance barely loads MID. The
* kit's pw2dn diode model gives spurious current spikes in an ngspice transient, so the
* junction's capacitance at its bias (about 800 um2 of well) stands in for it.
cdnw SRC VDD 0.24p

* detector pair
xmdp DRD GP SRC SRC sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 um2 holds the pair offset near 3 mV at the output
xmdn DRD GN SRC SRC sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica pair
xmrp DRR MID SRC SRC sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmrn DRR MID SRC SRC sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* loads
xrld VDD DRD VSS sky130_fd_pr__res_high_po w=2.85 l=130 $ 15k, wide for 0.2% matching
xrlr VDD DRR VSS sky130_fd_pr__res_high_po w=2.85 l=130

* threshold mirror
* The diode and its copy share the gate node ithm behind the enable switch, so the switch's
* drop stays outside the 10 to 1 copy. At ss, 1.4 V and 0 C ithm sits near 0.79 V, where an
* NMOS with its gate at VDD carries no 17 uA, so the switch is a transmission gate.
xthn ITH EN ithm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries ITH at tt and ff
xthp ITH enb ithm VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 83 mV at ss, 0.5% of ITH through the host's 1 Mohm; L 1 um for 9 nA off at ff, 70 C
xthoff ithm enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off, long for low leakage
xmt0 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit keeps the copy within 1%
xmt1 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 ithm ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmto DRR ithm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit against ten, a tenth of ITH into the replica

* output filters
* Two sections of about 14 ns each, so a mark has settled below 1 mV at the next
* space sample even with high passives.
xc1d DRD VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ first pole with the 15k load
xc1r DRR VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xr2d DRD DET VSS sky130_fd_pr__res_high_po w=0.69 l=84 $ second section, wider poly for matching
xr2r DRR REF VSS sky130_fd_pr__res_high_po w=0.69 l=84
xc2d DET VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2r REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* local inverters
xenbn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xenbp enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt PMOS
xfastbn fastb FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfastbp fastb FAST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turn-on bypass
* FAST ties GP, GN and MID to GB, so that the couplers charge and the gates meet in C/gm. GB sits
* near 0.9 V, so each switch is a transmission gate. MID carries twice the capacitance of a
* detector gate and gets two switch units to its one, so that the charge each puts on its node
* as FAST falls is common mode. Every mV between MID and the gates shows about five times on
* DET - REF.
xbpn GB FAST GP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch unit, about 1 fC as FAST falls
xbpp GB fastb GP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width for the hole mobility
xbnn GB FAST GN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnp GB fastb GN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm1n GB FAST MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbm1p GB fastb MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2n GB FAST MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbm2p GB fastb MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast gate bias
* GB drives about 10 pF through the bypass from 2.5 uA behind about 100k. While FAST is high a
* copy of its branch at four times the current and the same voltages stands beside it.
* The copies' gates join PB through a transmission gate while FAST is high and are held at VDD
* otherwise, so that no switch drops their source voltage.
xfgn PB FAST fPB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the gates' charge
xfgp PB fastb fPB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfgu fPB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the copies off
xfastm1 GB fPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four copies of xmpm
xfastm2 GB fPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastm3 GB fPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastm4 GB fPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastg1 GB GB fastgs VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ four copies of xmg
xfastg2 GB GB fastgs VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
xfastg3 GB GB fastgs VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
xfastg4 GB GB fastgs VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
xfastrs fastgs fastlow VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ a quarter of xrgs, less the switch
xfastlowsw fastlow FAST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 ohm at 10 uA

.ends
