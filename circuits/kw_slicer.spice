.subckt kw_slicer VDD VSS INP INN OUT IBIAS

* bias and tail
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the tail, so the tail takes twice IBIAS
xmt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, Vdsat under 0.2 V for the tail node at 0.4 V

* input pair
xm1 A INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 um2 for 0.5 mV offset sigma, weak inversion for gain
xm2 B INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
* The cross-coupled pair is 1.17 times the diodes, which gives about 5 mV of
* hysteresis each side. A larger ratio slows the recovery from overload.
xm3 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 8 keeps the low node near 0.7 V at ss 1.4 V, so the pair stays saturated
xm4 B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm5 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* kickback neutralization
* Each cap matches the Cgd of the input device on the other side, so a flip of
* A and B moves INP and INN together and leaves no step on DET - REF.
xcnp A INN sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcnn B INP sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* second stage
xm7 X A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copies the diode current, up to 11 uA
xm8 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm9 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small mirror, X swings to the rails
xm10 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
xm11 Z X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter squares up X
xm12 Z X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the flip-flop D pin
xm14 OUT Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
