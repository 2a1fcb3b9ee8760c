kw_mixer input-referred noise at 20 MHz, quad held in one state, referred through the measured conversion gain

.param vin_pk = 1e-3

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* bias
ibmix vdd ibmix 5u
rbmix vdd ibmix 10meg
ibif1 vdd ibif1 5u
rbif1 vdd ibif1 10meg

* rf carrier, 2 x 50 ohm with a 100 ohm termination
* the source and termination are noiseless, so the figure is the mixer's own
vamp amp 0 {vin_pk}
brfp rfp_emf 0 v = 0.5*v(amp)*sin(2.513274123e9*time)
brfn rfn_emf 0 v = -0.5*v(amp)*sin(2.513274123e9*time)
vacp rfp_emf rfp_ac dc 0 ac 0.5
vacn rfn_emf rfn_ac dc 0 ac 0.5 180
rsp rfp_ac rfp 50 noisy=0
rsn rfn_ac rfn 50 noisy=0
rterm rfp rfn 100 noisy=0

* lo at 380 MHz with 100 ps edges while vswitch is 1, held at lop high and lon low while it is 0
vswitch switch 0 0
vlounit lounit 0 pulse(0 1 0 100p 100p 1.215789474n 2.631578947n)
blop lop_src 0 v = {vdd}*(v(switch)*v(lounit) + 1 - v(switch))
blon lon_src 0 v = {vdd}*v(switch)*(1 - v(lounit))
rlop lop_src lop 50
rlon lon_src lon 50

xmix vdd 0 rfp rfn lop lon ifp ifn ibmix kw_mixer
xif1 vdd 0 ifp ifn if1p if1n ibif1 kw_if1

.control
* held-state output density
noise v(ifp,ifn) vacp lin 1 20e6 20e6 1
setplot noise1
let vn_out = 1e9*onoise_spectrum
* the poly loads' own share, which must not be zero
let load_share = 1e9*sqrt(onoise_r.xmix.xloadp.rbody_thermal^2 + onoise_r.xmix.xloadn.rbody_thermal^2)
set vn_out_nv = $&vn_out
set vn_loads_nv = $&load_share

* conversion gain with the lo switching, as in the mixer bench
save v(rfp) v(rfn) v(ifp) v(ifn) v(amp)
op
let target = v(amp)
set target = $&target
ac lin 1 400e6 400e6
let emf = $target/mag(v(rfp) - v(rfn))
alter vamp dc = $&emf
alter vswitch dc = 1
tran 25p 250n 0 25p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
let rfc = vrf*cos(2*pi*400e6*time)
let rfs = vrf*sin(2*pi*400e6*time)
meas tran ifc_int integ ifc from=100n to=250n
meas tran ifs_int integ ifs from=100n to=250n
meas tran rfc_int integ rfc from=100n to=250n
meas tran rfs_int integ rfs from=100n to=250n
let gain = sqrt(ifc_int^2 + ifs_int^2)/sqrt(rfc_int^2 + rfs_int^2)
let vn_in = $vn_out_nv/gain

echo "vn_in_nv = $&vn_in"
echo "vn_out_nv = $vn_out_nv"
echo "vn_loads_nv = $vn_loads_nv"
echo "gain_used = $&gain"
.endc

.end
