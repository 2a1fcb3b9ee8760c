.subckt kw_bias VDD VSS IB_MIX IB_IF1 IB_IF2 IB_DET IB_SLC

* beta multiplier, K = 4
* unit device, 2/1 at 5 uA: the current density that every gain device in the chain copies
xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four repeated units for K = 4, each with its own mismatch draw
xmn2a ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2b ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d ndrn nbias nsrc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B, about 14 kohm for 5 uA at tt
xrb nsrc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61
* 32/8 holds gds/Id near 0.02/V, and W/L 4 keeps the diode at 0.77 V at ss
xmp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascode on the K side
* The cascode pins ndrn near 0.3 V. Without it the DIBL of xmn2 follows VDD across only 70 mV
* of I*R_B, and the current moves 9% from 1.4 to 1.8 V.
* 8/1 keeps its Vgs low, so xmn2 stays 170 mV above Vdsat at ss
xmc pbias ncas ndrn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* an eighth of the mirror unit, about 0.6 uA
xmpc ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long narrow standard-Vt diode puts ncas near 0.9 V
xmnc ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* weak pull-up, under 0.15 uA once nbias is up
xms2a start nbias pu1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2b pu1 nbias pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2c pu2 nbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a unit copy sinks 5 uA against the pull-up, so start sits at a few mV in operation
xms3 start nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls pbias down to inject, standard Vt for pA of leakage at ff, 70 C
xms1 pbias start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* 1:1 copies of xmp2, long L to hold the current within 2% from 1.4 to 1.8 V
xmpo1 IB_MIX pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo2 IB_IF1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo3 IB_IF2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo4 IB_DET pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo5 IB_SLC pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends
