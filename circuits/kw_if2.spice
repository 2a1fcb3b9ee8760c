.subckt kw_if2 VDD VSS INP INN OUTP OUTN IBIAS

* bias diode and tail
* L 1u on the mirror keeps the tail current within a few percent over its Vds
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 fingers of the diode give the 50 uA tail
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* input pair
* 0.78 uA/um at L 0.5u gives gm/Id near 20, about 0.5 mS a side
xinp OUTN GATEP tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xinn OUTP GATEN tail VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* loads
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=59.7
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=59.7
* the detector's coupled input sets the output pole, so no pole cap is placed

* input coupling
* 1.5 pF against 70 kohm keeps the corner under 1.6 MHz
xcinp INP GATEP sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcinn INN GATEN sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrbp cm GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=69.5
xrbn cm GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=69.5

* common-mode replica
* half the diode's width sinks 2.5 uA from the pmos mirror
xsink pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmirror cm pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one tenth of a pair device at the pair's current density
xreplica cm cm rs VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.93 as=0.93 pd=6.98 ps=6.98
* 2.5 uA through 88 kohm adds about 0.22 V for the tail's Vdsat and margin
* with the constant-gm bias current the drop follows the tail's overdrive over corners
xrs rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.5

.ends kw_if2
