kw_rx settling of DET - REF after the LO starts, no carrier

.include circuits/kw_ifamp.spice
.include circuits/kw_rx.spice

.param flo = 380e6
.param tlo = {1/flo}
.param tlo_edge = 100p
.param tstop = 2.5u
.param band = 2m
.param tfinal = 200n
.csparam tstop = {tstop}
.csparam band = {band}
.csparam tfinal = {tfinal}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* receiver
xdut vdd 0 rfp rfn lop lon ith dout vdd kw_rx
cdout dout 0 5f

* quiet rf source, 2 x 50 ohm into a 100 ohm termination
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0
rsp rfp_emf rfp 50
rsn rfn_emf rfn 50
rterm rfp rfn 100

* lo from the operating point with lop low and lon high
vlop losp 0 pulse(0 {vdd} 0 {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
vlon losn 0 pulse({vdd} 0 0 {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
rlop losp lop 50
rlon losn lon 50

* threshold current from the supply, ten times the step, with its source resistance
ith vdd ith 17u
rith vdd ith 1meg

.control
save v(xdut.det) v(xdut.ref)
* The step is left to the truncation error, with a cap of 1 ns. On copies of the CI decks the
* cap read the same settling time as 50 ps (0.6055 against 0.6052 us in the slowest draw at ss,
* 0 at tt) with the final value within 0.03 mV, in 40 to 42% of the time points. The burst benches,
* with a carrier, keep a 100 ps cap: there 1 ns moved the least margin at tt and 1 mV by 2.1 mV.
tran 100p $&tstop 0 1n
let tend = $&tstop
let tbegin = tend - $&tfinal
let slice = v(xdut.det) - v(xdut.ref)

* final value over the end of the record
let final = 1e3
meas tran final avg slice from=$&tbegin to=$&tend
if abs(final) gt 100
  echo "error: no final value of DET - REF"
  let final = 0
  let settle = tend
  let peak = 1
else
  * last time outside the band, or the whole record when it ends outside
  let deviation = slice - final
  let outside = abs(deviation) gt $&band
  let settle = vecmax(time*outside)
  if outside[length(outside) - 1] gt 0
    let settle = tend
  end
  let peak = vecmax(deviation)
  if abs(vecmin(deviation)) gt peak
    let peak = vecmin(deviation)
  end
end

let settle_us = 1e6*settle
let final_mv = 1e3*final
let peak_mv = 1e3*peak
echo "settle_us = $&settle_us"
echo "final_mv = $&final_mv"
echo "peak_mv = $&peak_mv"
rusage all
.endc
.end
