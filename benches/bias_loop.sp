kw_bias loop gain
vsup vdd 0 {vdd}
xdut vdd 0 imix if1 if2 det slc kw_bias

* block input diodes
xlmix imix imix 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif1 if1 if1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif2 if2 if2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet det det 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlslc slc slc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
