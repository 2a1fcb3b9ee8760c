.subckt kw_if2 VDD VSS INP INN OUTP OUTN IBIAS

* bias diode and tail
* L 1u on the mirror keeps the tail current within a few percent over its Vds
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 14 fingers of the diode give the 70 uA tail
xtail tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12

* input pair
* seven of kw_bias's 2/1 lvt unit at its 2.5 uA/um, so gm follows 1/R_B like the unit's
xinp OUTN GATEP tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xinn OUTP GATEN tail VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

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
* the pair's device type, length and current density
xreplica cm cm rs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5 uA through 88 kohm adds about 0.22 V for the tail's Vdsat and margin
* with the constant-gm bias current the drop follows the tail's overdrive over corners
xrs rs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=87.5

.ends kw_if2
