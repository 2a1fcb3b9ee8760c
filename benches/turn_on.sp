kw_rx turn-on from EN, with the LO and the threshold current starting at the same instant, no carrier

.include circuits/kw_ifamp.spice

* cycles = 1: one turn-on, recorded until it has settled (mismatch draws)
* cycles = 2: EN high for 6 us, low for 5 us and high again, both turn-ons timed
.param cycles = 2
.param ten = 0.2u
.param thigh = 6u
.param tlow = 5u
.param trecord = 3.5u
.param flo = 380e6
.param tlo = {1/flo}
.param tlo_edge = 100p
.param band_pct = 2
.param band_det = 2m
.param tfinal = 0.5u
.csparam cycles = {cycles}
.csparam ten = {ten}
.csparam thigh = {thigh}
.csparam tlow = {tlow}
.csparam trecord = {trecord}
.csparam band_pct = {band_pct}
.csparam band_det = {band_det}
.csparam tfinal = {tfinal}

* supply, one ammeter a block
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1
vamix vdd vdd_mix 0
vaif1 vdd vdd_if1 0
vaif2 vdd vdd_if2 0
vadet vdd vdd_det 0
vaslc vdd vdd_slc 0

* opmode is 1 only for the operating point that gives the final values
vopmode opmode 0 0

* EN from the host's logic, 2 ns edges through 1 kohm
ven enwave 0 pwl(0 0 {ten} 0 {ten+2n} 1 {ten+thigh} 1 {ten+thigh+2n} 0
+ {ten+thigh+tlow} 0 {ten+thigh+tlow+2n} 1)
ben ensrc 0 v = {vdd}*max(v(opmode), v(enwave))
ren ensrc en 1k

* blocks as kw_rx joins them, with its estimated wire loads
xbias vdd 0 amix aif1 aif2 adet aslc en fast kw_bias
vbmix amix ib_mix 0
vbif1 aif1 ib_if1 0
vbif2 aif2 ib_if2 0
vbdet adet ib_det 0
vbslc aslc ib_slc 0
xmixer vdd_mix 0 rfp rfn lop lon ifp ifn ib_mix fast kw_mixer
xif1 vdd_if1 0 ifp ifn midp midn ib_if1 fast kw_if1
xif2 vdd_if2 0 midp midn if2p if2n ib_if2 fast kw_if2
xdet vdd_det 0 if2p if2n ith det ref ib_det en fast kw_det
xslicer vdd_slc 0 ref det dout ib_slc en kw_slicer
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_midp midp 0 20f
cw_midn midn 0 20f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f
cw_en en 0 20f
cw_fast fast 0 60f

* quiet rf source, 2 x 50 ohm into a 100 ohm termination
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100

* lo, rail to rail from EN rising, both phases low before
vlounit lounit 0 pulse(0 1 0 {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
blop losp 0 v = {vdd}*v(lounit)*max(v(opmode), v(enwave))
blon losn 0 v = {vdd}*(1 - v(lounit))*max(v(opmode), v(enwave))
rlop losp lop 50
rlon losn lon 50

* threshold current from the host's pfet_01v8_lvt mirror on the receiver's supply
* The host draws the mirror's reference from a supply of its own and starts it with EN.
vhost vhost 0 {vdd}
bthref thg 0 i = 17e-6*max(v(opmode), v(enwave))
xthd thg thg vhost vhost sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtho ith_src thg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vith ith_src ith 0

* Each current is read through a 20 ns low-pass, which takes the mixer's LO-rate
* ripple down about 50 times and delays a settling time by well under 0.1 us.
fmixf 0 lmix vamix 1e6
fif1f 0 lif1 vaif1 1e6
fif2f 0 lif2 vaif2 1e6
fdetf 0 ldet vadet 1e6
fslcf 0 lslc vaslc 1e6
fbmixf 0 lbmix vbmix 1e6
fbif1f 0 lbif1 vbif1 1e6
fbif2f 0 lbif2 vbif2 1e6
fbdetf 0 lbdet vbdet 1e6
fbslcf 0 lbslc vbslc 1e6
rmixf lmix 0 1
rif1f lif1 0 1
rif2f lif2 0 1
rdetf ldet 0 1
rslcf lslc 0 1
rbmixf lbmix 0 1
rbif1f lbif1 0 1
rbif2f lbif2 0 1
rbdetf lbdet 0 1
rbslcf lbslc 0 1
cmixf lmix 0 20n
cif1f lif1 0 20n
cif2f lif2 0 20n
cdetf ldet 0 20n
cslcf lslc 0 20n
cbmixf lbmix 0 20n
cbif1f lbif1 0 20n
cbif2f lbif2 0 20n
cbdetf lbdet 0 20n
cbslcf lbslc 0 20n

.control
set currents = ( bmix bif1 bif2 bdet bslc mix if1 if2 det slc )

* final currents at the operating point with EN high, in uA, kept in the plot op1
alter vopmode dc = 1
op
foreach name $currents
  let value = v(l$name)
  echo "final_$name = $&value"
end
alter vopmode dc = 0

let ten = $&ten
let thigh = $&thigh
let tlow = $&tlow
let cycles = $&cycles
if cycles gt 1
  let tstop = ten + 2*thigh + tlow
else
  let tstop = ten + $&trecord
end
let tstop_value = tstop
set tstop_text = "$&tstop_value"
save v(det) v(ref) v(en) v(fast) v(lmix) v(lif1) v(lif2) v(ldet) v(lslc) v(lbmix) v(lbif1) v(lbif2) v(lbdet) v(lbslc)
+ i(vsupply) i(vith)
* The step is left to the truncation error, with a cap of 1 ns, as in the LO-start bench. On copies
* of the CI decks, 1 ns read the turn-on within 0.005 us of 50 ps (1.699 against 1.704 us at ff,
* 3.365 against 3.370 us in draw 9 at ss, 3.077 in draw 25 at both) and the quiet DET - REF
* within 0.04 mV, in 40 to 43% of the time points.
tran 100p $tstop_text 0 1n

let ten = $&ten
let thigh = $&thigh
let tlow = $&tlow
let cycles = $&cycles
let tstop = $tstop_text
let band = $&band_pct/100
let band_det = $&band_det
let tfinal = $&tfinal
let slice = v(det) - v(ref)

* each turn-on: from its EN edge to the end of its high period
let turn = 1
let turn_on_us = 0
while turn le cycles
  if turn eq 1
    let tstart = ten
    if cycles gt 1
      let tend = ten + thigh
    else
      let tend = tstop
    end
  else
    let tstart = ten + thigh + tlow
    let tend = tstop
  end
  let inside = (time gt tstart) & (time le tend)

  * currents against their operating point
  let worst = 0
  foreach name $currents
    let final = op1.l$name
    let deviation = abs(v(l$name) - final)
    let outside = inside*(deviation gt band*abs(final))
    let settle = vecmax(time*outside) - tstart
    if settle lt 0
      let settle = 0
    end
    if (abs(final) lt 0.5) | (outside[length(outside) - 1] gt 0)
      echo "error: $name has no final current or ends outside its band"
      let settle = tend - tstart
    end
    let settle_us = 1e6*settle
    echo "settle_$name = $&settle_us"
    if settle gt worst
      let worst = settle
    end
  end

  * DET - REF against its quiet value over the end of the high period
  let tquiet = tend - tfinal
  let quiet = 1e3
  meas tran quiet avg slice from=$&tquiet to=$&tend
  if abs(quiet) gt 0.5
    echo "error: no quiet value of DET - REF"
    let settle = tend - tstart
  else
    let outside = inside*(abs(slice - quiet) gt band_det)
    let settle = vecmax(time*outside) - tstart
    if settle lt 0
      let settle = 0
    end
    if outside[length(outside) - 1] gt 0
      let settle = tend - tstart
    end
  end
  let settle_us = 1e6*settle
  let quiet_mv = 1e3*quiet
  echo "settle_slice = $&settle_us"
  echo "quiet_mv = $&quiet_mv"
  if settle gt worst
    let worst = settle
  end

  let worst_us = 1e6*worst
  echo "turn_on_each_us = $&worst_us"
  if worst_us gt turn_on_us
    let turn_on_us = worst_us
  end
  let turn = turn + 1
end

* supply current and the threshold source's current with EN low, the last microsecond off
if cycles gt 1
  let toff_end = ten + thigh + tlow
  let toff_begin = toff_end - 1u
  meas tran ioff avg i(vsupply) from=$&toff_begin to=$&toff_end
  meas tran ithoff avg i(vith) from=$&toff_begin to=$&toff_end
  let off_na = -1e9*ioff
  let ith_off_na = 1e9*ithoff
  echo "off_na = $&off_na"
  echo "ith_off_na = $&ith_off_na"
end

echo "turn_on_us = $&turn_on_us"
rusage all
.endc
.end
