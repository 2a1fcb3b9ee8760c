detector and slicer, keyed 20 MHz tone from kw_if2's Thevenin equivalent at the slow corner

.include circuits/kw_ifamp.spice

* kw_if2 from 3 mV at the mixer input, benches/ifchain.sp at ss: open-circuit peak
* differential amplitude (if_oc_pk_mv), differential output resistance (rout_kohm) and
* output common mode (vout_cm), which keeps its drop below the supply at other corners
.param vif_oc_pk = 312.4e-3
.param rif_diff = 33.0e3
.param vif_cm_ss = 0.930
.param vif_cm = {vif_cm_ss + vdd - 1.4}
.param fif = 20e6

* supply, bias block and threshold
vsup vdd 0 {vdd}
rsup vdd vdda 1
xbias vdda 0 ibmix ibif1 ibif2 ibdet ibslc vdda fast kw_bias
ith vdda th 17u
rth vdda th 1meg

* blocks ahead of the detector on their own bias outputs, quiet, lo held with lop high
xmix vdda 0 0 0 vdda 0 ifp ifn ibmix fast kw_mixer
xifamp vdda 0 ifp ifn if2p if2n ibif1 ibif2 fast kw_ifamp
cw_ibmix ibmix 0 30f
cw_ibif1 ibif1 0 40f
cw_ibif2 ibif2 0 50f
cw_ibdet ibdet 0 60f
cw_ibslc ibslc 0 60f

* keyed tone: quiet, then mark space mark space at 500 ns a bit
venv env 0 pwl(0 0 0.5u 0 0.51u 1 1.0u 1 1.01u 0 1.5u 0 1.51u 1 2.0u 1 2.01u 0)
bifp srcp 0 v = vif_cm + 0.5*vif_oc_pk*v(env)*sin(2*pi*fif*time)
bifn srcn 0 v = vif_cm - 0.5*vif_oc_pk*v(env)*sin(2*pi*fif*time)
rifp srcp inp {rif_diff/2}
rifn srcn inn {rif_diff/2}
cw_inp inp 0 20f
cw_inn inn 0 20f

xdet vdda 0 inp inn th det ref ibdet vdda fast kw_det
xslc vdda 0 ref det out ibslc vdda kw_slicer
cw_det det 0 10f
cw_ref ref 0 10f

* bit clock, rising at mid-bit
vclk clksrc 0 pulse(0 {vdd} 0.249u 2n 2n 248n 500n)
rclk clksrc clk 1k
xff clk out 0 0 vdda vdda q sky130_fd_sc_hd__dfxtp_1

* second slicer for the decision time, on a bias block of its own
* Its inputs sit at the detector's quiet common mode, which the control block sets from
* the operating point. Each source carries half of the difference: -300 mV, +10 mV at
* 0.3 us, +300 mV at 0.8 us and -10 mV at 1.3 us, with 2 ns edges.
xbias2 vdda 0 ib2mix ib2if1 ib2if2 ib2det ib2slc vdda fast2 kw_bias
xmix2 vdda 0 0 0 vdda 0 if2_1p if2_1n ib2mix fast2 kw_mixer
xifamp2 vdda 0 if2_1p if2_1n if2_2p if2_2n ib2if1 ib2if2 fast2 kw_ifamp
xdet2 vdda 0 if2_2p if2_2n th2 det2 ref2 ib2det vdda fast2 kw_det
ith2 vdda th2 17u
rth2 vdda th2 1meg
cw_ib2mix ib2mix 0 30f
cw_ib2if1 ib2if1 0 40f
cw_ib2if2 ib2if2 0 50f
cw_ib2det ib2det 0 60f
cw_ib2slc ib2slc 0 60f
vquiet quiet 0 {vdd - 0.3}
vhalfp odp quiet pwl(0 -150m 0.3u -150m 0.302u 5m 0.8u 5m 0.802u 150m 1.3u 150m 1.302u -5m)
vhalfn quiet odn pwl(0 -150m 0.3u -150m 0.302u 5m 0.8u 5m 0.802u 150m 1.3u 150m 1.302u -5m)
xslc2 vdda 0 odp odn out2 ib2slc vdda kw_slicer
cout2 out2 0 5f

.control
* detector's quiet common mode for the second slicer
op
let quiet_cm = (v(det) + v(ref))/2
alter vquiet dc = $&quiet_cm

save v(det) v(ref) v(q) v(out) v(vdda) v(inp) v(inn) v(out2)
tran 1n 2.4u 0 0.2n

* peak differential at the detector pins over five cycles of the first mark
let vpins = v(inp) - v(inn)
let pins_cos = vpins*cos(2*pi*20e6*time)
let pins_sin = vpins*sin(2*pi*20e6*time)
meas tran pins_cos_int integ pins_cos from=0.7u to=0.95u
meas tran pins_sin_int integ pins_sin from=0.7u to=0.95u
let vin_pins_pk_mv = 1e3*2*sqrt(pins_cos_int^2 + pins_sin_int^2)/0.25u

* decision time from the start of each step to the output crossing half the supply
* a missed crossing keeps the start value and fails the row
let half_supply = v(vdda)[0]/2
let t_rise = 1
let t_fall = 1
meas tran t_rise when v(out2)=$&half_supply rise=1 td=0.3u
meas tran t_fall when v(out2)=$&half_supply fall=1 td=1.3u
let decision_rise_ns = 1e9*(t_rise - 0.3u)
let decision_fall_ns = 1e9*(t_fall - 1.3u)
let decision_ns = decision_rise_ns
if decision_fall_ns gt decision_ns
  let decision_ns = decision_fall_ns
end
let out2_start = v(out2)[0]
if out2_start gt half_supply
  echo "error: second slicer does not start low"
  let decision_ns = 1e3
end
* release after each mark, from the end of the envelope to the first slicer's output falling,
* and what is left of the bit before its space sample
let t_release_1 = 1
let t_release_2 = 1
meas tran t_release_1 when v(out)=$&half_supply fall=1 td=1.01u
meas tran t_release_2 when v(out)=$&half_supply fall=1 td=2.01u
let release_ns = 1e9*(t_release_1 - 1.01u)
let slack_ns = 1e9*(1.25u - t_release_1)
if t_release_2 - 2.01u gt t_release_1 - 1.01u
  let release_ns = 1e9*(t_release_2 - 2.01u)
  let slack_ns = 1e9*(2.25u - t_release_2)
end
set release_ns = "$&release_ns"
set release_slack_ns = "$&slack_ns"

set vin_pins_pk_mv = "$&vin_pins_pk_mv"
set decision_ns = "$&decision_ns"
set decision_rise_ns = "$&decision_rise_ns"
set decision_fall_ns = "$&decision_fall_ns"

* linearize onto the 1 ns tstep grid so that samples are read by index
linearize v(det) v(ref) v(q) v(vdda)
let grid = 1e-9
let diff = v(det) - v(ref)
let half = v(vdda)[100]/2

* clock edges at mid-bit; q is read 100 ns after each edge
compose tsample values 0.25e-6 0.75e-6 1.25e-6 1.75e-6 2.25e-6
compose expect values 0 1 0 1 0
let errors = 0
let least = 1e3
let k = 0
while k lt 5
  let at = floor(tsample[k]/grid + 0.5)
  let bit = v(q)[at + 100] gt half
  if bit ne expect[k]
    let errors = errors + 1
  end
  let margin = 1e3*diff[at]*(1 - 2*expect[k])
  if margin lt least
    let least = margin
  end
  let k = k + 1
end
let resolved = errors eq 0

* residue 50 ns before each space sample that follows a mark, against the
* end of the quiet window
let det_ref_0 = 1e3*diff[floor(0.45e-6/grid + 0.5)]
let det_ref_1 = 1e3*diff[floor(1.2e-6/grid + 0.5)]
let det_ref_2 = 1e3*diff[floor(2.2e-6/grid + 0.5)]

* overshoot of DET - REF past its quiet level after each mark, away from the mark
let quiet = diff[floor(0.45e-6/grid + 0.5)]
let mark_sign = 1
if diff[floor(0.9e-6/grid + 0.5)] lt quiet
  let mark_sign = -1
end
let after_1 = vecmax(-mark_sign*(diff[1010,1500] - quiet))
let after_2 = vecmax(-mark_sign*(diff[2010,2399] - quiet))
let det_overshoot_mv = 1e3*after_1
if after_2 gt after_1
  let det_overshoot_mv = 1e3*after_2
end

echo "resolved = $&resolved"
echo "det_ref_mv_0 = $&det_ref_0"
echo "det_ref_mv_1 = $&det_ref_1"
echo "det_ref_mv_2 = $&det_ref_2"
echo "margin_mv = $&least"
echo "vin_pins_pk_mv = $vin_pins_pk_mv"
echo "det_overshoot_mv = $&det_overshoot_mv"
echo "decision_ns = $decision_ns"
echo "decision_rise_ns = $decision_rise_ns"
echo "decision_fall_ns = $decision_fall_ns"
echo "release_ns = $release_ns"
echo "release_slack_ns = $release_slack_ns"
.endc
.end
