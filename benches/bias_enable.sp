kw_bias restart from EN, loaded by the receiver's blocks

.include circuits/kw_ifamp.spice

.param t_on1 = 0.5u
.param t_off = 6.5u
.param t_on2 = 11.5u
.param t_stop = 16.5u
.param t_edge = 2n
.csparam t_on1 = {t_on1}
.csparam t_off = {t_off}
.csparam t_on2 = {t_on2}
.csparam t_stop = {t_stop}
.csparam vdd_level = {vdd}

vsup vdd 0 {vdd}
vown vdd vbias 0
xdut vbias 0 imix if1 if2 idet islc en fast kw_bias

* enable, high in the operating point and stepped in the transient
ven en_drive 0 dc {vdd} pwl(0 0 {t_on1} 0 {t_on1 + t_edge} {vdd} {t_off} {vdd} {t_off + t_edge} 0
+ {t_on2} 0 {t_on2 + t_edge} {vdd})
ren en_drive en 1k
cw_en en 0 20f

* output currents
vmix imix dmix 0
vif1 if1 dif1 0
vif2 if2 dif2 0
vdet idet ddet 0
vslc islc dslc 0

* IB_SLC read through a 20 ns low-pass, as the turn-on bench reads its currents, so that the
* charge that the FAST switches move in a few ns as FAST falls is not taken for a wrong current.
* IB_SLC takes no boost, so it shows the beta multiplier's own restart; IB_MIX is boosted on
* purpose until well into FAST.
fslcf 0 lslc vslc 1e6
rslcf lslc 0 1
cslcf lslc 0 20n

* blocks on the bias outputs, as kw_rx joins them
xmixer vdd 0 rfp rfn lop lon ifp ifn dmix fast kw_mixer
xifamp vdd 0 ifp ifn if2p if2n dif1 dif2 fast kw_ifamp
xdet vdd 0 if2p if2n th det ref ddet en fast kw_det
xslicer vdd 0 ref det dout dslc en kw_slicer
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
cw_fast fast 0 60f

* quiet inputs, lo held with lop high
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdd lop 50
rlon lon 0 50

* threshold current from the supply
ith vdd th 17u
rth vdd th 1meg

.options method=gear

.control
set num_threads=1

* reference with EN high
op
let ib_op_ua = i(vslc)*1e6
set ib_ref = "$&ib_op_ua"

save en fast i(vmix) v(lslc) i(vown)
tran 2n $&t_stop 0 2n
let ib_op_ua = $ib_ref
let t_on2 = $&t_on2
let t_stop = $&t_stop
let half = $&vdd_level/2

* edges of EN at the cell
let t_rise1 = -1
let t_fall1 = -1
let t_rise2 = -1
meas tran t_rise1 when v(en)=$&half rise=1
meas tran t_fall1 when v(en)=$&half fall=1
meas tran t_rise2 when v(en)=$&half rise=2
if (t_rise1 lt 0) | (t_fall1 lt t_rise1) | (t_rise2 lt t_fall1)
  echo "error: EN edges not found"
  quit 1
end
* The first window ends 20 ns before EN falls, because the outputs begin to turn off
* while EN is still above half the supply.
let t_end1 = t_fall1 - 20e-9
let in1 = (time ge t_rise1) & (time lt t_end1)
let in2 = time ge t_rise2

* last time outside the 2% band after each rise, the whole window when it ends outside
let out = abs(v(lslc)/ib_op_ua - 1) gt 0.02
let last1 = vecmax(time*out*in1)
let last2 = vecmax(time*out*in2)
let settle1_us = 0
let settle2_us = 0
if last1 gt t_rise1
  let settle1_us = (last1 - t_rise1)*1e6
end
if last2 gt t_rise2
  let settle2_us = (last2 - t_rise2)*1e6
end
let end1 = vecmax(out*(time lt t_end1)*(time ge t_end1 - 10e-9))
let end2 = out[length(out) - 1]
if end1 gt 0
  let settle1_us = (t_end1 - t_rise1)*1e6
end
if end2 gt 0
  let settle2_us = (t_stop - t_rise2)*1e6
end
* An operating point outside the design current is a bias that did not start, so both
* windows count whole.
if (ib_op_ua lt 2) | (ib_op_ua gt 12)
  echo "the reference current, $&ib_op_ua uA, is outside 2 to 12 uA"
  let settle1_us = (t_end1 - t_rise1)*1e6
  let settle2_us = (t_stop - t_rise2)*1e6
end

* FAST and boost widths, as time high in each window
let fast_high = v(fast) gt half
let boosted = i(vmix)*1e6 gt 2*ib_op_ua
meas tran fast1 integ fast_high from=$&t_rise1 to=$&t_fall1
meas tran fast2 integ fast_high from=$&t_rise2 to=$&t_stop
meas tran boost1 integ boosted from=$&t_rise1 to=$&t_fall1
meas tran boost2 integ boosted from=$&t_rise2 to=$&t_stop
let fast_min_us = 1e6*fast1
let fast_max_us = 1e6*fast2
if fast2 lt fast1
  let fast_min_us = 1e6*fast2
  let fast_max_us = 1e6*fast1
end
let boost1_us = 1e6*boost1
let boost2_us = 1e6*boost2
let boost_ratio = 0
if boost2 gt 50e-9
  let t_mid_a = t_rise2 + boost2/4
  let t_mid_b = t_rise2 + 3*boost2/4
  meas tran ib_boost avg i(vmix) from=$&t_mid_a to=$&t_mid_b
  let boost_ratio = ib_boost*1e6/ib_op_ua
end

* supply current of kw_bias over the last microsecond with EN low
let t_quiet = t_on2 - 1e-6
meas tran i_off avg i(vown) from=$&t_quiet to=$&t_on2
let off_na = i_off*1e9

echo "ib_op_ua = $&ib_op_ua"
echo "settle1_us = $&settle1_us"
echo "settle2_us = $&settle2_us"
echo "fast_min_us = $&fast_min_us"
echo "fast_max_us = $&fast_max_us"
echo "boost1_us = $&boost1_us"
echo "boost2_us = $&boost2_us"
echo "boost_ratio = $&boost_ratio"
echo "off_na = $&off_na"
.endc
.end
