kw_if1 and kw_if2 small-signal gain from 10 kHz to 1 GHz, each loaded by its next stage

.include circuits/kw_ifamp.spice

* supply and bias
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

* quiet mixer with the lo held, lop high, so its load sets kw_if1's source
xmix vdd 0 0 0 vdd 0 ifp ifn ib_mix fast kw_mixer
iacp 0 ifp dc 0 ac 0.5u
iacn 0 ifn dc 0 ac 0.5u 180

* the chain after the mixer, as kw_rx joins it
xamp vdd 0 ifp ifn outp outn ib_if1 ib_if2 fast kw_ifamp
xdet vdd 0 outp outn th det ref ib_det vdd fast kw_det
xslc vdd 0 ref det dout ib_slc vdd kw_slicer
ith vdd th 17u
rth vdd th 1meg
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f

.control
op
ac dec 20 10e3 1e9
let gain_if1 = mag((v(xamp.midp) - v(xamp.midn))/(v(ifp) - v(ifn)))
let gain_if2 = mag((v(outp) - v(outn))/(v(xamp.midp) - v(xamp.midn)))
wrdata ifstages.data gain_if1 gain_if2
.endc

.end
