kw_mixer input-referred noise at 20 MHz, quad held in one state, referred through the measured conversion gain

.include circuits/kw_ifamp.spice

.param vin_pk = 1e-3

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* bias at the bench's own corner, every output into its own block
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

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

* the chain, as kw_rx joins it
xmix vdd 0 rfp rfn lop lon ifp ifn ib_mix fast kw_mixer
xifamp vdd 0 ifp ifn if2p if2n ib_if1 ib_if2 fast kw_ifamp
xdet vdd 0 if2p if2n th det ref ib_det vdd fast kw_det
xslicer vdd 0 ref det dout ib_slc vdd kw_slicer
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f

* threshold current from the supply
ith vdd th 17u
rth vdd th 1meg

* a lone mixer load, whose thermal noise shows that the poly models make noise
vpoly poly_src 0 dc 0 ac 0
xpoly poly_src poly 0 sky130_fd_pr__res_high_po w=1.41 l=31.4
cpoly poly 0 1f

.control
* held-state output density
noise v(ifp,ifn) vacp lin 1 20e6 20e6 1
setplot noise1
let vn_out = 1e9*onoise_spectrum
set vn_out_nv = $&vn_out

* The drawn core's devices are renumbered after extraction, so the poly check uses the
* lone load: its density must be near sqrt(4kTR) for the 7.5 kohm of the mixer's load.
noise v(poly) vpoly lin 1 20e6 20e6 1
setplot noise2
let vn_poly = 1e9*onoise_spectrum
let vn_poly_expected = 1e9*sqrt(4*1.380649e-23*300*7.5e3)
let poly_ratio = vn_poly/vn_poly_expected
set vn_poly_nv = $&vn_poly
set poly_ratio = $&poly_ratio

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

* silent poly would make the estimate read low, so the figure is voided
if $poly_ratio lt 0.5 or $poly_ratio gt 2
  echo "error: the lone poly load gives $vn_poly_nv nV/rtHz, far from its thermal noise"
  let vn_in = 1e3
end

echo "vn_in_nv = $&vn_in"
echo "vn_out_nv = $vn_out_nv"
echo "vn_poly_nv = $vn_poly_nv"
echo "poly_ratio = $poly_ratio"
echo "gain_used = $&gain"
.endc

.end
