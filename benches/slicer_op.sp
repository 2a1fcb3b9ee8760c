kw_slicer operating point in the space state, headroom and trip points

vsup vdd 0 {vdd}
rsup vdd vdda 1
ibias vdda bias 5u
rbias vdda bias 10meg

* inputs at the detector's quiet level, replica 25 mV below it
vcm cm 0 {vdd - 0.3}
vdiff inp cm pwl(0 -25m 10u 25m 20u -25m)
rinn cm inn 1
xdut vdda 0 inp inn out bias kw_slicer
cout out 0 5f

.control
set num_threads=1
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
