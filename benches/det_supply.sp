kw_det supply rejection of DET - REF, 20 mV of ripple from 100 kHz to 10 MHz, with and without a mark

.include circuits/kw_ifamp.spice

.param mark = 0
.csparam mark = {mark}
.param fif = 20e6
* 0.9 uA against the two 7.5 kohm loads gives about 12 mV peak differential, the mixer's output from 3 mV
.param isig = 0.9e-6

* supply with series ripple
vsup vsrc 0 {vdd}
vrip vsrc vrip dc 0 sin(0 20m 1meg)
rsup vrip vdd 1

* bias and threshold
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
ith vdd th 17u
rth vdd th 1meg

* mixer output copy
* The loads go to vdd as in kw_mixer, so the IF common mode follows the supply.
* ib_mix ends in a copy of the mixer's bias diode.
xmixdiode ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xloadp vdd ifp 0 sky130_fd_pr__res_high_po w=1.41 l=31.4
xloadn vdd ifn 0 sky130_fd_pr__res_high_po w=1.41 l=31.4
xpolep ifp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xpolen ifn 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
bsig ifp ifn i = {mark*isig}*sin(2*pi*{fif}*time)

* chain from kw_if1 on
xamp vdd 0 ifp ifn if2p if2n ib_if1 ib_if2 fast kw_ifamp
xdet vdd 0 if2p if2n th det ref ib_det vdd fast kw_det
xslc vdd 0 ref det dout ib_slc vdd kw_slicer

* wire loads as in kw_rx
cw_ifp ifp 0 15f
cw_ifn ifn 0 15f
cw_if2p if2p 0 20f
cw_if2n if2n 0 20f
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

.control
save v(det) v(ref) v(vdd) v(ifp) v(ifn) v(if2p) v(if2n)
set marked = "$&mark"

* quiet operating point
op
let det_ref_dc = 1e3*(v(det) - v(ref))
let det_drop = 1e3*(v(vdd) - v(det))
let if_drop = 1e3*(v(vdd) - (v(if2p) + v(if2n))/2)
echo "det_ref_dc_mv = $&det_ref_dc"
echo "det_load_drop_mv = $&det_drop"
echo "if2_load_drop_mv = $&if_drop"

* A chain without bias still shows the 25 mV step, because ITH needs no bias. The
* detector and kw_if2 load drops show that the chain is biased.
let alive = (det_ref_dc gt 15) & (det_ref_dc lt 40) & (det_drop gt 150) & (if_drop gt 100)

* Each ripple frequency gets its own run from the operating point. The chain settles for
* 3 us, then whole ripple periods are integrated over at least 2 us.
set alive = "$&alive"
set worst = 0
foreach f 1e5 3e5 1e6 3e6 5e6 1e7
  alter @vrip[sin] = [ 0 20m $f ]
  let tstop = 3e-6 + ceil(2e-6*$f)/$f
  set tfrom = 3e-6
  set tto = "$&tstop"
  tran 1n $tto 0 1n

  * Fourier integral at the ripple frequency, which also rejects the 40 MHz detector ripple
  let diff = v(det) - v(ref)
  let dcos = diff*cos(2*pi*$f*time)
  let dsin = diff*sin(2*pi*$f*time)
  let scos = v(vdd)*cos(2*pi*$f*time)
  let ssin = v(vdd)*sin(2*pi*$f*time)
  meas tran dcos_int integ dcos from=$tfrom to=$tto
  meas tran dsin_int integ dsin from=$tfrom to=$tto
  meas tran scos_int integ scos from=$tfrom to=$tto
  meas tran ssin_int integ ssin from=$tfrom to=$tto
  meas tran diff_mean avg diff from=$tfrom to=$tto
  let span = $tto - $tfrom
  let det_ripple = 2e3*sqrt(dcos_int^2 + dsin_int^2)/span
  let vdd_ripple = 2e3*sqrt(scos_int^2 + ssin_int^2)/span
  let rejection = det_ripple/vdd_ripple
  let level = 1e3*diff_mean

  * a mark must hold DET below REF, and a space above it
  let ok = $alive & (vdd_ripple gt 15) & (vdd_ripple lt 25)
  if $marked
    let ok = ok & (level lt 0)
  else
    let ok = ok & (level gt 0)
  end
  set alive = "$&ok"

  if $f lt 1e6
    let fk = $f/1e3
    set number = "$&fk"
    set figure = rejection_{$number}khz
    set mean = det_ref_mean_mv_{$number}khz
  else
    let fm = $f/1e6
    set number = "$&fm"
    set figure = rejection_{$number}mhz
    set mean = det_ref_mean_mv_{$number}mhz
  end
  echo "$figure = $&rejection"
  echo "$mean = $&level"
  let w = $worst
  if rejection gt w
    let w = rejection
  end
  set worst = "$&w"
end

* an unbiased chain, a mark that does not reach the slicer or a lost ripple prints a failing figure
if $alive
  echo "rejection_mv_per_mv = $worst"
else
  echo "rejection_mv_per_mv = 1e3"
end
.endc
.end
