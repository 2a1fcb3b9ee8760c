.subckt kw_det VDD VSS INP INN ITH DET REF IBIAS

* gate bias
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 1.76 to 1, so each branch takes 20 uA at the higher drain voltage
xrbp IBIAS GP VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150k, so the 20 MHz input sees no load through the bias
xrbn IBIAS GN VSS sky130_fd_pr__res_high_po w=0.35 l=150

* The replica gates sit at the midpoint of the detector gates, not on IBIAS. A mark
* shifts the detector gate common mode through Cgd and the nonlinear Cgs, and that
* shift takes about 1 us to leave the coupling caps, so the replica must follow it.
xrmp GP MID VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ twice the bias resistors, so MID barely loads the gates
xrmn GN MID VSS sky130_fd_pr__res_high_po w=0.35 l=300

* input coupling
xccp INP GP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, seven times the detector gate
xccn INN GN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* detector pair
xmdp DRD GP VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 um2 holds the pair offset near 3 mV at the output
xmdn DRD GN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* replica pair
xmrp DRR MID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmrn DRR MID VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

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
