kw_bias start-up from a supply ramp, loaded by the receiver's blocks

.include circuits/kw_ifamp.spice

.param tramp=1e-6
.csparam tramp={tramp}

vramp vin 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vin vdd 1
xdut vdd 0 imix if1 if2 idet islc vdd fast kw_bias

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

* threshold current, rising with the supply
ith vdd th dc 17u pwl(0 0 {tramp} 17u)
rth vdd th 1meg

* Steer the reference op to the live state with a nodeset, so that the reference never depends
* on the start-up under test.
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd-0.75}

* Integrate with gear. Trapezoidal ringing in the charge currents of the long mirror devices
* reads as a 6% error in i(vmix).
.options method=gear

.control
set num_threads=1

* reference at the operating point
op
let ib_op_ua = i(vmix)*1e6
echo "ib_op_ua = $&ib_op_ua"
let tstop = tramp + 40e-6
let tmax = tstop/4000
set ib_ref = "$&ib_op_ua"
set t_stop = "$&tstop"
set t_ramp = "$&tramp"

* ramped supply
tran $&tmax $&tstop 0 $&tmax
let ib_op_ua = $ib_ref
let tstop = $t_stop
let tramp = $t_ramp

* settling against the reference
let err = abs(i(vmix)*1e6/ib_op_ua - 1)
let ib_final_ua = i(vmix)[length(err)-1]*1e6
let left_us = (tstop - tramp)*1e6
let started = vecmin(err) <= 0.02
let settle_us = left_us
if err[length(err)-1] <= 0.02
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if tlast > tramp
    let settle_us = (tlast - tramp)*1e6
  else
    let settle_us = 0
  end
  if tlast < 0
    echo "error: no crossing of the 2% band found"
    let settle_us = left_us
  end
end
* An operating point outside the design current is a bias that did not start, so the row
* gets the whole record as its figure and fails.
if ib_op_ua < 2 or ib_op_ua > 12
  echo "the reference current, $&ib_op_ua uA, is outside 2 to 12 uA"
  let started = 0
  let settle_us = left_us
end
echo "started = $&started"
echo "settle_us = $&settle_us"
echo "ib_final_ua = $&ib_final_ua"
.endc
.end
