.subckt kw_slicer VDD VSS INP INN OUT IBIAS EN

* bias and tail
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the tail, so the tail takes four times IBIAS
xmt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, which sets the slew of A and B after an overload

* input pair
xm1 A INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um2 for 0.5 mV offset sigma, narrow to keep the drain capacitance low
xm2 B INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* loads
* The cross-coupled pair is 1.25 times the diodes, which gives about 5 mV of
* hysteresis each side at L 0.75 um. After an overload the off node sits at VDD,
* and the decision waits for the small difference current to pull it back, so the
* loads are short to keep the capacitance of A and B low.
xm3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W/L 8 keeps the low node near 0.7 V at ss 1.4 V, so the pair stays saturated
xm4 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.75 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm6 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.75 ad=2.175 as=2.175 pd=15.58 ps=15.58

* kickback neutralization
* Each cap matches the Cgd of the input device on the other side, so a flip of
* A and B moves INP and INN together and leaves no step on DET - REF.
xcnp A INN sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77
xcnn B INP sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77

* second stage
xm7 X A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies the diode current
xm8 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, X swings to the rails
xm10 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xm11 Z X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter squares up X
xm12 Z X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the flip-flop D pin
xm14 OUT Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
* EN low holds X at VSS, so that OUT is low and neither inverter sits at mid-rail. The bias
* current is gone then, and A and B rest near VDD on their diodes, equal.
xenbn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ local inverter, minimum
xenbp enb EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff X enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, since X carries no current with the bias off

.ends
