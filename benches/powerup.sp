kw_rx power-up, time for the IF stage currents and DET - REF to reach their final values

.include circuits/kw_ifamp.spice
.include circuits/kw_rx.spice

.param tramp = 1u
.param tstop = 300u
.param tfinal = 20u
.param band_pct = 2
.param band_det = 2m
.csparam tstop = {tstop}
.csparam tfinal = {tfinal}
.csparam band_pct = {band_pct}
.csparam band_det = {band_det}

* supply ramp from zero
vsupply vsupply 0 pwl(0 0 {tramp} {vdd})
rsupply vsupply vdd 1

* receiver, lo held with lop high, no carrier
xdut vdd 0 rfp rfn lop lon ith dout vdd kw_rx
cdout dout 0 5f
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdd lop 50
rlon lon 0 50

* threshold current from the supply, ten times the step, with its source resistance
ith vdd ith pwl(0 0 {tramp} 17u)
rith vdd ith 1meg

.control
save v(vdd) v(xdut.det) v(xdut.ref) v(xdut.xifamp.midp) v(xdut.xifamp.midn) v(xdut.if2p) v(xdut.if2n)
tran 20n $&tstop 0 20n uic
let tend = $&tstop
let tbegin = tend - $&tfinal

* load drops of each IF stage, twice the drop over RL is the stage current
let drop1 = v(vdd) - (v(xdut.xifamp.midp) + v(xdut.xifamp.midn))/2
let drop2 = v(vdd) - (v(xdut.if2p) + v(xdut.if2n))/2
let slice = v(xdut.det) - v(xdut.ref)
meas tran final1 avg drop1 from=$&tbegin to=$&tend
meas tran final2 avg drop2 from=$&tbegin to=$&tend
meas tran final_det avg slice from=$&tbegin to=$&tend

* last time outside each band, the whole record when a figure ends outside or never rises
let out1 = abs(drop1 - final1) gt ($&band_pct/100)*final1
let out2 = abs(drop2 - final2) gt ($&band_pct/100)*final2
let outd = abs(slice - final_det) gt $&band_det
let t1 = vecmax(time*out1)
let t2 = vecmax(time*out2)
let td = vecmax(time*outd)
let last = length(time) - 1
if (out1[last] gt 0) | (final1 lt 0.1)
  let t1 = tend
end
if (out2[last] gt 0) | (final2 lt 0.1)
  let t2 = tend
end
if outd[last] gt 0
  let td = tend
end

let if1_settle_us = 1e6*t1
let if2_settle_us = 1e6*t2
let det_settle_us = 1e6*td
let if1_drop_mv = 1e3*final1
let if2_drop_mv = 1e3*final2
let det_ref_mv = 1e3*final_det
echo "if1_settle_us = $&if1_settle_us"
echo "if2_settle_us = $&if2_settle_us"
echo "det_settle_us = $&det_settle_us"
echo "if1_drop_mv = $&if1_drop_mv"
echo "if2_drop_mv = $&if2_drop_mv"
echo "det_ref_mv = $&det_ref_mv"
.endc
.end
