kw_slicer trip points, and decision time against overdrive after a 300 mV overload

.include circuits/kw_ifamp.spice

* supply, bias block, and a quiet detector at kw_if2's output common mode (vif_cm, set by
* the model bench from this corner's ifchain run) that sets the input common mode
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
xbias vdd 0 ibmix ibif1 ibif2 ibdet ibslc vdd fast kw_bias
ith vdd th 17u
rth vdd th 1meg
cw_ibdet ibdet 0 60f
cw_ibslc ibslc 0 60f
vcm incm 0 {vif_cm}
xdet vdd 0 incm incm th det ref ibdet vdd fast kw_det

* INP - INN from two sources about the detector's quiet common mode, each carrying half
* of the difference. Each pair of steps overloads by 300 mV of one sign for 200 ns and
* then drives the overdrive of the other sign for 300 ns, with 2 ns edges. Ramps of
* 10 mV/us from -20 mV to +10 mV and from +20 mV to -10 mV then find the trip points.
vquiet quiet 0 {vdd - 0.3}
vdiff diff 0 pwl(0 -150m 0.2u -150m 0.202u 5m 0.5u 5m 0.502u 150m 0.7u 150m 0.702u -5m
+ 1.0u -5m 1.002u -150m 1.2u -150m 1.202u 10m 1.5u 10m 1.502u 150m 1.7u 150m 1.702u -10m
+ 2.0u -10m 2.002u -150m 2.2u -150m 2.202u 20m 2.5u 20m 2.502u 150m 2.7u 150m 2.702u -20m 3.0u -20m
+ 3.002u -10m 3.3u -10m 6.3u 5m 6.302u 10m 6.6u 10m 9.6u -5m)
einp inp quiet diff 0 1
einn quiet inn diff 0 1
xslc vdd 0 inp inn out ibslc vdd kw_slicer
cout out 0 5f

.control
op
let quiet_cm = (v(det) + v(ref))/2
alter vquiet dc = $&quiet_cm
let half_supply = v(vdd)/2
set half_supply = "$&half_supply"

* decision times, from each step to the output crossing half the supply
save v(out)
tran 0.2n 9.6u 0 0.2n
compose overdrive values 0.01 0.02 0.04
compose t_step values 0.2u 1.2u 2.2u
let k = 0
while k lt 3
  let t_up = t_step[k]
  let t_down = t_up + 0.5u
  let t_rise = 1
  let t_fall = 1
  meas tran t_rise when v(out)=$half_supply rise=1 td=$&t_up
  meas tran t_fall when v(out)=$half_supply fall=1 td=$&t_down
  let rise = t_rise - t_up
  let fall = t_fall - t_down
  let step = overdrive[k]
  echo "decision $&step $&rise $&fall"
  let k = k + 1
end
let t_rise = 1
let t_fall = 1
meas tran t_rise when v(out)=$half_supply rise=1 td=3.3u
meas tran t_fall when v(out)=$half_supply fall=1 td=6.6u
let trip_rise = -20m + 10m*(t_rise - 3.3u)/1u
let trip_fall = 20m - 10m*(t_fall - 6.6u)/1u
echo "ramp 1e4 $&trip_rise $&trip_fall"
.endc

.end
