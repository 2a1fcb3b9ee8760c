kw_mixer conversion gain at the 20 MHz IF with the LO high level at VDD and at 0.7 VDD

.param vin_pk = 1e-3

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vimix vdd vdd_mix 0

* bias at the bench's own corner
* The bias outputs of the stages after kw_if1 feed copies of those stages' input diodes,
* so that every mirror works at its receiver drain voltage. The bench holds kw_bias, kw_mixer
* and kw_if1 alone because the core's configuration lists only those cells.
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
xdif2 ib_if2 ib_if2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdslc ib_slc ib_slc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

* rf carrier, 2 x 50 ohm with a 100 ohm termination
* the ac sources find the input divider, and vamp is then set from it
vamp amp 0 {vin_pk}
brfp rfp_emf 0 v = 0.5*v(amp)*sin(2.513274123e9*time)
brfn rfn_emf 0 v = -0.5*v(amp)*sin(2.513274123e9*time)
vacp rfp_emf rfp_ac dc 0 ac 0.5
vacn rfn_emf rfn_ac dc 0 ac 0.5 180
rsp rfp_ac rfp 50
rsn rfn_ac rfn 50
rterm rfp rfn 100

* lo at 380 MHz, 100 ps edges, high level set by vlohi
vlohi lohi 0 {vdd}
vlounit lounit 0 pulse(0 1 0 100p 100p 1.215789474n 2.631578947n)
blop lop_src 0 v = v(lounit)*v(lohi)
blon lon_src 0 v = (1 - v(lounit))*v(lohi)
rlop lop_src lop 50
rlon lon_src lon 50

xmix vdd_mix 0 rfp rfn lop lon ifp ifn ib_mix fast kw_mixer
xif1 vdd 0 ifp ifn if1p if1n ib_if1 fast kw_if1
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if1p if1p 0 20f
cw_if1n if1n 0 20f

.control
save v(rfp) v(rfn) v(ifp) v(ifn) i(vimix) v(amp) v(lohi)

* source amplitude for vin_pk at the pins
op
let level = v(lohi)
let target = v(amp)
set vdd_level = $&level
set target = $&target
ac lin 1 400e6 400e6
let emf = $target/mag(v(rfp) - v(rfn))
alter vamp dc = $&emf

* the carrier and the lo share a 50 ns period, so 100 to 250 ns is three whole if
* cycles, taken once the output pole and the if1 coupling have settled
* every tran makes a new plot, so a failed meas leaves no stale vector behind
tran 25p 250n 0 25p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
let rfc = vrf*cos(2*pi*400e6*time)
let rfs = vrf*sin(2*pi*400e6*time)
let igm = i(vimix)/2
meas tran ifc_int integ ifc from=100n to=250n
meas tran ifs_int integ ifs from=100n to=250n
meas tran rfc_int integ rfc from=100n to=250n
meas tran rfs_int integ rfs from=100n to=250n
meas tran igm_avg avg igm from=100n to=250n
let if_pk = 2*sqrt(ifc_int^2 + ifs_int^2)/150n
let rf_pk = 2*sqrt(rfc_int^2 + rfs_int^2)/150n
let gain_db = 20*log10(if_pk/rf_pk)
let rf_pk_mv = 1e3*rf_pk
let if_pk_mv = 1e3*if_pk
let i_gm_ua = 1e6*igm_avg
set conv_gain_db = $&gain_db
set rf_pk_mv = $&rf_pk_mv
set if_pk_mv = $&if_pk_mv
set i_gm_ua = $&i_gm_ua

* lo high level at 0.7 VDD
let lo_low = 0.7*$vdd_level
alter vlohi dc = $&lo_low
tran 25p 250n 0 25p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ifc = vif*cos(2*pi*20e6*time)
let ifs = vif*sin(2*pi*20e6*time)
let rfc = vrf*cos(2*pi*400e6*time)
let rfs = vrf*sin(2*pi*400e6*time)
let igm = i(vimix)/2
meas tran ifc_int integ ifc from=100n to=250n
meas tran ifs_int integ ifs from=100n to=250n
meas tran rfc_int integ rfc from=100n to=250n
meas tran rfs_int integ rfs from=100n to=250n
meas tran igm_avg avg igm from=100n to=250n
let if_pk = 2*sqrt(ifc_int^2 + ifs_int^2)/150n
let rf_pk = 2*sqrt(rfc_int^2 + rfs_int^2)/150n
let gain_low_db = 20*log10(if_pk/rf_pk)
let droop = abs($conv_gain_db - gain_low_db)
let i_gm_low_ua = 1e6*igm_avg

echo "conv_gain_db = $conv_gain_db"
echo "conv_gain_low_db = $&gain_low_db"
echo "droop_db = $&droop"
echo "rf_pk_mv = $rf_pk_mv"
echo "if_pk_mv = $if_pk_mv"
echo "i_gm_ua = $i_gm_ua"
echo "i_gm_low_ua = $&i_gm_low_ua"
.endc

.end
