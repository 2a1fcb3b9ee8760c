.subckt kw_det VDD VSS INP INN ITH DET REF IBIAS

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
xmt0 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit keeps the copy within 1%
xmt1 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 ITH ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmto DRR ITH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit against ten, a tenth of ITH into the replica

* output filters
* Two sections of about 14 ns each, so a mark has settled below 1 mV at the next
* space sample even with high passives.
xc1d DRD VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ first pole with the 15k load
xc1r DRR VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xr2d DRD DET VSS sky130_fd_pr__res_high_po w=0.69 l=84 $ second section, wider poly for matching
xr2r DRR REF VSS sky130_fd_pr__res_high_po w=0.69 l=84
xc2d DET VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2r REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
