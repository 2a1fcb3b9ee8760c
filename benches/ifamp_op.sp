kw_ifamp operating point, tail headroom and pair current of each stage

.include circuits/kw_ifamp.spice

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* bias
ibif1 vdd ibif1 5u
rbif1 vdd ibif1 10meg
ibif2 vdd ibif2 5u
rbif2 vdd ibif2 10meg

* mixer output copy, 7.5 kohm loads to vdd
xsrcp vdd inp 0 sky130_fd_pr__res_high_po w=1.41 l=31.4
xsrcn vdd inn 0 sky130_fd_pr__res_high_po w=1.41 l=31.4

xamp vdd 0 inp inn outp outn ibif1 ibif2 kw_ifamp

* detector input copy, 1.5 pF couplers into 40 um2 gates
xcdp outp detp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcdn outn detn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
vdetcm detcm 0 0.7
xrdp detcm detp 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xrdn detcm detn 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xmdp vdd detp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn vdd detn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail copies at each stage's gate and drain voltages, for vdsat
etail1 tail1 0 xamp.x1.tail 0 1
etail2 tail2 0 xamp.x2.tail 0 1
xtail1 tail1 ibif1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xtail2 tail2 ibif2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* load copies, for the pair current from the drops
vrl1 rl1 0 0
xrl1 vdd rl1 0 sky130_fd_pr__res_high_po w=1.41 l=64
vrl2 rl2 0 0
xrl2 vdd rl2 0 sky130_fd_pr__res_high_po w=1.41 l=59.7

.control
op
let ipair1 = (2*v(vdd) - v(xamp.midp) - v(xamp.midn))*i(vrl1)/v(vdd)
let ipair2 = (2*v(vdd) - v(outp) - v(outn))*i(vrl2)/v(vdd)
* mirror ratio 10 on the bench current less its shunt
let imirror1 = 10*(5u - (v(vdd) - v(ibif1))/10meg)
let imirror2 = 10*(5u - (v(vdd) - v(ibif2))/10meg)
let headroom1 = 1e3*(v(xamp.x1.tail) - @m.xtail1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom2 = 1e3*(v(xamp.x2.tail) - @m.xtail2.msky130_fd_pr__nfet_01v8[vdsat])
let ratio1 = ipair1/imirror1
let ratio2 = ipair2/imirror2
let vcm1 = v(xamp.x1.cm)
let vcm2 = v(xamp.x2.cm)
let vout1 = (v(xamp.midp) + v(xamp.midn))/2
let vout2 = (v(outp) + v(outn))/2
let ipair1_ua = 1e6*ipair1
let ipair2_ua = 1e6*ipair2
echo "if1_tail_margin_mv = $&headroom1"
echo "if1_pair_ratio = $&ratio1"
echo "if1_pair_ua = $&ipair1_ua"
echo "if1_vcm = $&vcm1"
echo "if1_vout = $&vout1"
echo "if2_tail_margin_mv = $&headroom2"
echo "if2_pair_ratio = $&ratio2"
echo "if2_pair_ua = $&ipair2_ua"
echo "if2_vcm = $&vcm2"
echo "if2_vout = $&vout2"
.endc

.end
