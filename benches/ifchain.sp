kw_mixer and kw_ifamp with a detector-like load, 400 MHz burst to the 20 MHz output of kw_if2

.param vin_pk = 3e-3

.include circuits/kw_ifamp.spice

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* bias
ibmix vdd ibmix 5u
rbmix vdd ibmix 10meg
ibif1 vdd ibif1 5u
rbif1 vdd ibif1 10meg
ibif2 vdd ibif2 5u
rbif2 vdd ibif2 10meg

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

xmix vdd 0 rfp rfn lop lon ifp ifn ibmix kw_mixer
xamp vdd 0 ifp ifn outp outn ibif1 ibif2 kw_ifamp

* wire estimate to the detector
cw_outp outp 0 20f
cw_outn outn 0 20f

* detector input copy, 1.5 pF couplers into 40 um2 gates
xcdp outp detp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcdn outn detn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
vdetcm detcm 0 0.7
xrdp detcm detp 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xrdn detcm detn 0 sky130_fd_pr__res_high_po w=0.35 l=99.5
xmdp vdd detp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn vdd detn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test current for the output resistance, zero in the transient
iout outn outp dc 0 ac 0

.control
save v(rfp) v(rfn) v(outp) v(outn) v(amp)

* source amplitude for vin_pk at the pins
op
let target = v(amp)
set target = $&target
ac lin 1 400e6 400e6
let emf = 1/mag(v(rfp) - v(rfn))
set emf_per_volt = "$&emf"
let emf_burst = $target*$emf_per_volt
alter vamp dc = $&emf_burst

* differential output resistance of kw_if2 at 1 MHz, rf source quiet
alter vacp ac = 0
alter vacn ac = 0
alter iout ac = 1
ac lin 1 1e6 1e6
let rout = 1e-3*real(v(outp) - v(outn))
set rout_kohm = $&rout
alter iout ac = 0

* burst at vin_pk, three if cycles from 250 ns
tran 25p 400n 0 25p
let vif = v(outp) - v(outn)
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
set if_out_pk_mv = $&if_pk
set rf_pk_mv = $&rf_pk

* small-signal gain from a 1 mV input
let emf_small = 1e-3*$emf_per_volt
alter vamp dc = $&emf_small
tran 25p 400n 0 25p
let vif = v(outp) - v(outn)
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

echo "if_out_pk_mv = $if_out_pk_mv"
echo "rf_pk_mv = $rf_pk_mv"
echo "chain_gain_db = $&gain"
echo "rout_kohm = $rout_kohm"
.endc

.end
