kw_slicer operating point in the space state, headroom and trip points

.include circuits/kw_ifamp.spice

vsup vdd 0 {vdd}
rsup vdd vdda 1

* bias at the bench's own corner, every output into its own block
xbias vdda 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdda fast kw_bias
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

* quiet chain ahead of the slicer, lo held with lop high
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdda lop 50
rlon lon 0 50
xmix vdda 0 rfp rfn lop lon ifp ifn ib_mix fast kw_mixer
xifamp vdda 0 ifp ifn if2p if2n ib_if1 ib_if2 fast kw_ifamp
xdet vdda 0 if2p if2n th det ref ib_det vdda fast kw_det
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
ith vdda th 17u
rth vdda th 1meg

* The slicer's inputs come from sources at the detector's quiet level, which the first
* operating point reads from xdet, with the replica input 25 mV below it.
vcm cm 0 {vdd - 0.3}
vdiff inp cm pwl(0 -25m 10u 25m 20u -25m)
rinn cm inn 1
xdut vdda 0 inp inn out ib_slc vdda kw_slicer
cout out 0 5f

.control
set num_threads=1
op
let det_quiet = v(det)
let step = 1e3*(v(det) - v(ref))
set det_quiet_v = "$&det_quiet"
set step_mv = "$&step"
alter vcm dc = $&det_quiet
op

* saturation margins
let vds_vdsat_tail_mv = 1e3*(abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_vdsat_m1_mv = 1e3*(abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_vdsat_m2_mv = 1e3*(abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let vds_vdsat_m7_mv = 1e3*(abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vds_vdsat_m8_mv = 1e3*(abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let tail_mv = 1e3*v(xdut.tail)
let stage1_ua = 1e6*abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id])
let out_v = v(out)
echo "vds_vdsat_tail_mv = $&vds_vdsat_tail_mv"
echo "vds_vdsat_m1_mv = $&vds_vdsat_m1_mv"
echo "vds_vdsat_m2_mv = $&vds_vdsat_m2_mv"
echo "vds_vdsat_m7_mv = $&vds_vdsat_m7_mv"
echo "vds_vdsat_m8_mv = $&vds_vdsat_m8_mv"
echo "tail_mv = $&tail_mv"
echo "stage1_ua = $&stage1_ua"
echo "out_space_v = $&out_v"
echo "det_quiet_v = $det_quiet_v"
echo "threshold_step_mv = $step_mv"

* trip points from a slow triangle, 5 mV a microsecond
tran 10n 20u
let vd = 1e3*(v(inp) - v(cm))
meas tran trip_up find vd when v(out)=0.9 rise=1
meas tran trip_down find vd when v(out)=0.9 fall=1
let hyst = trip_up - trip_down
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_down"
echo "hysteresis_mv = $&hyst"
.endc
.end
