kw_bias loop gain, loaded by the receiver's blocks

.include circuits/kw_ifamp.spice

vsup vdd 0 {vdd}
xdut vdd 0 imix if1 if2 idet islc vdd fast kw_bias

* output currents
vmix imix dmix 0
vif1 if1 dif1 0
vif2 if2 dif2 0
vdet idet ddet 0
vslc islc dslc 0

* blocks on the bias outputs, as kw_rx joins them
xmixer vdd 0 rfp rfn lop lon ifp ifn dmix fast kw_mixer
xifamp vdd 0 ifp ifn if2p if2n dif1 dif2 fast kw_ifamp
xdet vdd 0 if2p if2n th det ref ddet vdd fast kw_det
xslicer vdd 0 ref det dout dslc vdd kw_slicer
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
cw_ib_mix imix 0 30f
cw_ib_if1 if1 0 40f
cw_ib_if2 if2 0 50f
cw_ib_det idet 0 60f
cw_ib_slc islc 0 60f

* quiet inputs, lo held with lop high
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdd lop 50
rlon lon 0 50

* threshold current from the supply
ith vdd th 17u
rth vdd th 1meg

* Current is injected into nbias, then into pbias, through top-level names that ngspice joins to the
* nets inside xdut, so the cell is never cut. With vn1, vp1 and vn2, vp2 the responses to each run,
* (vp1/vn1)(vn2/vp2) = y_pn*y_np/(y_nn*y_pp) is the loop gain of the node pair, exact for any circuit
* around it, and at DC it equals the return ratio with the loop broken at the gates of xmn2.
iinjn 0 xdut.nbias dc 0 ac 1
iinjp 0 xdut.pbias dc 0 ac 0

.control
set num_threads=1

ac dec 20 1k 1g
let vn1 = v(xdut.nbias)
let vp1 = v(xdut.pbias)
alter iinjn acmag=0
alter iinjp acmag=1
ac dec 20 1k 1g
let gain = db((ac1.vp1/ac1.vn1)*(v(xdut.nbias)/v(xdut.pbias)))

* largest |T| and where
let loop_gain_db = gain[0]
let loop_gain_freq_hz = frequency[0]
let k = 1
while k < length(gain)
  if gain[k] > loop_gain_db
    let loop_gain_db = gain[k]
    let loop_gain_freq_hz = frequency[k]
  end
  let k = k + 1
end
let loop_gain_freq_hz = real(loop_gain_freq_hz)
let gain_1mhz_db = gain[60]
echo "loop_gain_db = $&loop_gain_db"
echo "loop_gain_freq_hz = $&loop_gain_freq_hz"
echo "gain_1mhz_db = $&gain_1mhz_db"
.endc
.end
