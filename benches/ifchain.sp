kw_mixer and kw_ifamp into kw_det, small-signal chain gain and kw_if2's Thevenin source for detslicer

.param vin_pk = 3e-3

.include circuits/kw_ifamp.spice

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* the chain as kw_rx joins it, with its estimated wire loads
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
xmix vdd 0 rfp rfn lop lon ifp ifn ib_mix fast kw_mixer
xamp vdd 0 ifp ifn outp outn ib_if1 ib_if2 fast kw_ifamp
xdet vdd 0 detp detn th det ref ib_det vdd fast kw_det
xslc vdd 0 ref det dout ib_slc vdd kw_slicer
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

* kw_det's pins hang on these links, which open for the unloaded run
rlinkp outp detp 1m
rlinkn outn detn 1m

* threshold current from the supply, ten times the step
ith vdd th 17u
rth vdd th 1meg

* rf burst, 2 x 50 ohm with a 100 ohm termination, 10 ns envelope edge at 50 ns
* the ac sources find the input divider, and vamp is then set from it
vamp amp 0 {vin_pk}
venv env 0 pwl(0 0 50n 0 60n 1)
brfp rfp_emf 0 v = 0.5*v(amp)*v(env)*sin(2.513274123e9*time)
brfn rfn_emf 0 v = -0.5*v(amp)*v(env)*sin(2.513274123e9*time)
vacp rfp_emf rfp_ac dc 0 ac 0.5
vacn rfn_emf rfn_ac dc 0 ac 0.5 180
rsp rfp_ac rfp 50
rsn rfn_ac rfn 50
rterm rfp rfn 100

* lo at 380 MHz, 100 ps edges, 0 to vdd
vlop lop_src 0 pulse(0 {vdd} 0 100p 100p 1.215789474n 2.631578947n)
vlon lon_src 0 pulse({vdd} 0 0 100p 100p 1.215789474n 2.631578947n)
rlop lop_src lop 50
rlon lon_src lon 50

* test current for the output resistance, zero in the transients
iout outn outp dc 0 ac 0

.control
save v(rfp) v(rfn) v(outp) v(outn) v(detp) v(detn) v(amp)

* source amplitude for vin_pk at the pins
op
let target = v(amp)
set target = $&target
let vcm = (v(outp) + v(outn))/2
set vout_cm = "$&vcm"
ac lin 1 400e6 400e6
let emf = 1/mag(v(rfp) - v(rfn))
set emf_per_volt = "$&emf"

* kw_if2's differential output impedance at 20 MHz with kw_det unhooked
alter rlinkp = 1e12
alter rlinkn = 1e12
alter vacp ac = 0
alter vacn ac = 0
alter iout ac = 1
ac lin 1 20e6 20e6
let rout = 1e-3*mag(v(outp) - v(outn))
set rout_kohm = "$&rout"
alter iout ac = 0

* 1 mV, loaded by kw_det: the small-signal chain gain
let emf_small = 1e-3*$emf_per_volt
alter vamp dc = $&emf_small
alter rlinkp = 1m
alter rlinkn = 1m
tran 25p 400n 0 25p
let vif = v(detp) - v(detn)
let vrf = v(rfp) - v(rfn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
let rfc = vrf*cos(2*pi*400e6*time)
let rfs = vrf*sin(2*pi*400e6*time)
meas tran ifc_int integ ifc from=250n to=400n
meas tran ifs_int integ ifs from=250n to=400n
meas tran rfc_int integ rfc from=250n to=400n
meas tran rfs_int integ rfs from=250n to=400n
let gain = 20*log10(sqrt(ifc_int^2 + ifs_int^2)/sqrt(rfc_int^2 + rfs_int^2))
set chain_gain_db = "$&gain"

* vin_pk, loaded by kw_det: what the detector's pins see in kw_rx
let emf_burst = $target*$emf_per_volt
alter vamp dc = $&emf_burst
tran 25p 400n 0 25p
let vif = v(detp) - v(detn)
let vrf = v(rfp) - v(rfn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
let rfc = vrf*cos(2*pi*400e6*time)
let rfs = vrf*sin(2*pi*400e6*time)
meas tran ifc_int integ ifc from=250n to=400n
meas tran ifs_int integ ifs from=250n to=400n
meas tran rfc_int integ rfc from=250n to=400n
meas tran rfs_int integ rfs from=250n to=400n
let if_pk = 1e3*2*sqrt(ifc_int^2 + ifs_int^2)/150n
let rf_pk = 1e3*2*sqrt(rfc_int^2 + rfs_int^2)/150n
set if_pins_pk_mv = "$&if_pk"
set rf_pk_mv = "$&rf_pk"

* vin_pk with kw_det unhooked: the open-circuit amplitude
alter rlinkp = 1e12
alter rlinkn = 1e12
tran 25p 400n 0 25p
let vif = v(outp) - v(outn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
meas tran ifc_int integ ifc from=250n to=400n
meas tran ifs_int integ ifs from=250n to=400n
let if_oc = 1e3*2*sqrt(ifc_int^2 + ifs_int^2)/150n

echo "chain_gain_db = $chain_gain_db"
echo "rf_pk_mv = $rf_pk_mv"
echo "if_pins_pk_mv = $if_pins_pk_mv"
echo "if_oc_pk_mv = $&if_oc"
echo "rout_kohm = $rout_kohm"
echo "vout_cm = $vout_cm"
.endc

.end
