kw_det step against the 20 MHz amplitude at its pins, and its output poles

.include circuits/kw_ifamp.spice

* source as kw_if2 drives the pins: rif_diff and vif_cm are set by the model bench from the
* ifchain deck's run at the same corner
.param fif = 20e6
.csparam fif = {fif}

* supply, bias block and threshold
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
xbias vdd 0 ibmix ibif1 ibif2 ibdet ibslc vdd fast kw_bias
ith vdd th 17u
rth vdd th 1meg
cw_ibdet ibdet 0 60f
cw_ibslc ibslc 0 60f

* tone whose open-circuit amplitude steps every 400 ns, with 10 ns edges
vamp amp 0 pwl(0 0 0.4u 0 0.41u 0.02 0.8u 0.02 0.81u 0.05 1.2u 0.05 1.21u 0.1 1.6u 0.1 1.61u 0.2
+ 2.0u 0.2 2.01u 0.3 2.4u 0.3 2.41u 0.45 2.8u 0.45 2.81u 0.7 3.2u 0.7)
bifp srcp 0 v = vif_cm + 0.5*v(amp)*sin(2*pi*fif*time)
bifn srcn 0 v = vif_cm - 0.5*v(amp)*sin(2*pi*fif*time)
rifp srcp inp {rif_diff/2}
rifn srcn inn {rif_diff/2}
cw_inp inp 0 20f
cw_inn inn 0 20f

xdet vdd 0 inp inn th det ref ibdet vdd fast kw_det
xslc vdd 0 ref det out ibslc vdd kw_slicer
cw_det det 0 10f
cw_ref ref 0 10f
cout out 0 5f

* test currents into the first load of each branch, zero in the transient
iinjd 0 xdet.drd dc 0 ac 0
iinjr 0 xdet.drr dc 0 ac 0

.control
* output poles: transimpedance from each first load to its output
op
alter iinjd ac = 1u
ac dec 20 100e3 1e9
let zdet = mag(v(det))/1u
wrdata detector_zdet.data zdet
alter iinjd ac = 0
alter iinjr ac = 1u
ac dec 20 100e3 1e9
let zref = mag(v(ref))/1u
wrdata detector_zref.data zref
alter iinjr ac = 0

* DET - REF and the amplitude at the pins over the last 200 ns of each step
save v(det) v(ref) v(inp) v(inn)
tran 0.2n 3.2u 0 0.2n
let vpins = v(inp) - v(inn)
let pins_cos = vpins*cos(2*pi*fif*time)
let pins_sin = vpins*sin(2*pi*fif*time)
let slice = v(det) - v(ref)
compose tend values 0.4u 0.8u 1.2u 1.6u 2.0u 2.4u 2.8u 3.2u
let k = 0
while k lt 8
  let t1 = tend[k]
  let t0 = t1 - 200n
  meas tran pc integ pins_cos from=$&t0 to=$&t1
  meas tran ps integ pins_sin from=$&t0 to=$&t1
  meas tran sl avg slice from=$&t0 to=$&t1
  let pins_pk = 2*sqrt(pc^2 + ps^2)/200n
  echo "step $&pins_pk $&sl"
  let k = k + 1
end
.endc

.end
