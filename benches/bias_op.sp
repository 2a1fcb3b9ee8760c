kw_bias operating point
vsup vdd 0 {vdd}
xdut vdd 0 imix if1 if2 det slc kw_bias

* block input diodes
vmix imix dmix 0
vif1 if1 dif1 0
vif2 if2 dif2 0
vdet det ddet 0
vslc slc dslc 0
xlmix dmix dmix 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif1 dif1 dif1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif2 dif2 dif2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet ddet ddet 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlslc dslc dslc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

* saturation margins
let vds_vdsat_mn1_mv = (v(xdut.nbias) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mn2_mv = (v(xdut.ndrn) - v(xdut.nsrc) - abs(@m.xdut.xmn2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mc_mv = (v(xdut.pbias) - v(xdut.ndrn) - abs(@m.xdut.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mp1_mv = (v(vdd) - v(xdut.nbias) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mp2_mv = (v(vdd) - v(xdut.pbias) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpc_mv = (v(vdd) - v(xdut.ncas) - abs(@m.xdut.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_mix_mv = (v(vdd) - v(imix) - abs(@m.xdut.xmpo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_if1_mv = (v(vdd) - v(if1) - abs(@m.xdut.xmpo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_if2_mv = (v(vdd) - v(if2) - abs(@m.xdut.xmpo3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_det_mv = (v(vdd) - v(det) - abs(@m.xdut.xmpo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_slc_mv = (v(vdd) - v(slc) - abs(@m.xdut.xmpo5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "vds_vdsat_mn1_mv = $&vds_vdsat_mn1_mv"
echo "vds_vdsat_mn2_mv = $&vds_vdsat_mn2_mv"
echo "vds_vdsat_mc_mv = $&vds_vdsat_mc_mv"
echo "vds_vdsat_mp1_mv = $&vds_vdsat_mp1_mv"
echo "vds_vdsat_mp2_mv = $&vds_vdsat_mp2_mv"
echo "vds_vdsat_mpc_mv = $&vds_vdsat_mpc_mv"
echo "vds_vdsat_mpo_mix_mv = $&vds_vdsat_mpo_mix_mv"
echo "vds_vdsat_mpo_if1_mv = $&vds_vdsat_mpo_if1_mv"
echo "vds_vdsat_mpo_if2_mv = $&vds_vdsat_mpo_if2_mv"
echo "vds_vdsat_mpo_det_mv = $&vds_vdsat_mpo_det_mv"
echo "vds_vdsat_mpo_slc_mv = $&vds_vdsat_mpo_slc_mv"

* currents
let ib_mix_ua = i(vmix)*1e6
let ib_if1_ua = i(vif1)*1e6
let ib_if2_ua = i(vif2)*1e6
let ib_det_ua = i(vdet)*1e6
let ib_slc_ua = i(vslc)*1e6
let own_ua = -i(vsup)*1e6 - ib_mix_ua - ib_if1_ua - ib_if2_ua - ib_det_ua - ib_slc_ua
let diode_vgs_mv = v(dmix)*1e3
let start_mv = v(xdut.start)*1e3
echo "ib_mix_ua = $&ib_mix_ua"
echo "ib_if1_ua = $&ib_if1_ua"
echo "ib_if2_ua = $&ib_if2_ua"
echo "ib_det_ua = $&ib_det_ua"
echo "ib_slc_ua = $&ib_slc_ua"
echo "own_ua = $&own_ua"
echo "diode_vgs_mv = $&diode_vgs_mv"
echo "start_mv = $&start_mv"

* output hold from 1.4 to 1.8 V
dc vsup 1.4 1.8 0.4
let hold_pct = abs(i(vmix)[1]/i(vmix)[0] - 1)*100
echo "hold_pct = $&hold_pct"
.endc
.end
