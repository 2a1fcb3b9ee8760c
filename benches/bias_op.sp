kw_bias operating point, loaded by the receiver's blocks

.include circuits/kw_ifamp.spice

vsup vdd 0 {vdd}
vown vdd vbias 0
xdut vbias 0 imix if1 if2 idet islc vbias fast kw_bias

* output currents
vmix imix dmix 0
vif1 if1 dif1 0
vif2 if2 dif2 0
vdet idet ddet 0
vslc islc dslc 0

* blocks on the bias outputs, as kw_rx joins them
xmixer vdd 0 rfp rfn lop lon ifp ifn dmix fast kw_mixer
xifamp vdd 0 ifp ifn if2p if2n dif1 dif2 fast kw_ifamp
xdet vdd 0 if2p if2n th det ref ddet vdd fast kw_det
xslicer vdd 0 ref det dout dslc vdd kw_slicer
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
cw_ib_mix imix 0 30f
cw_ib_if1 if1 0 40f
cw_ib_if2 if2 0 50f
cw_ib_det idet 0 60f
cw_ib_slc islc 0 60f

* quiet inputs, lo held with lop high
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdd lop 50
rlon lon 0 50

* threshold current from the supply
ith vdd th 17u
rth vdd th 1meg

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
let vds_vdsat_mpo_det_mv = (v(vdd) - v(idet) - abs(@m.xdut.xmpo4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let vds_vdsat_mpo_slc_mv = (v(vdd) - v(islc) - abs(@m.xdut.xmpo5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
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
let own_ua = i(vown)*1e6 - ib_mix_ua - ib_if1_ua - ib_if2_ua - ib_det_ua - ib_slc_ua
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
