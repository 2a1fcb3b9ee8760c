kw_ifamp operating point, tail headroom and pair current of each stage

.include circuits/kw_ifamp.spice

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1

* bias at the bench's own corner, with the current of each IF output
xbias vdd 0 ib_mix ib_if1 ib_if2 ib_det ib_slc vdd fast kw_bias
vib1 ib_if1 if1_bias 0
vib2 ib_if2 if2_bias 0
cw_ib_mix ib_mix 0 30f
cw_ib_if1 ib_if1 0 40f
cw_ib_if2 ib_if2 0 50f
cw_ib_det ib_det 0 60f
cw_ib_slc ib_slc 0 60f

* quiet mixer as the source, lo held with lop high
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100
rlop vdd lop 50
rlon lon 0 50
xmix vdd 0 rfp rfn lop lon inp inn ib_mix fast kw_mixer
cw_inp inp 0 15f
cw_inn inn 0 15f

xamp vdd 0 inp inn outp outn if1_bias if2_bias fast kw_ifamp
cw_outp outp 0 20f
cw_outn outn 0 20f

* kw_det and kw_slicer as the load
xdet vdd 0 outp outn th det ref ib_det vdd fast kw_det
xslicer vdd 0 ref det dout ib_slc vdd kw_slicer
cw_det det 0 10f
cw_ref ref 0 10f
cw_dout dout 0 5f
ith vdd th 17u
rth vdd th 1meg

.control
op
let ipair1 = @m.xamp.x1.xtail.msky130_fd_pr__nfet_01v8[id]
let ipair2 = @m.xamp.x2.xtail.msky130_fd_pr__nfet_01v8[id]
* mirror ratio from the tail and diode widths
let ratio_mirror1 = @m.xamp.x1.xtail.msky130_fd_pr__nfet_01v8[w]/@m.xamp.x1.xdiode.msky130_fd_pr__nfet_01v8[w]
let ratio_mirror2 = @m.xamp.x2.xtail.msky130_fd_pr__nfet_01v8[w]/@m.xamp.x2.xdiode.msky130_fd_pr__nfet_01v8[w]
let imirror1 = ratio_mirror1*i(vib1)
let imirror2 = ratio_mirror2*i(vib2)
let headroom1 = 1e3*(v(xamp.x1.tail) - @m.xamp.x1.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let headroom2 = 1e3*(v(xamp.x2.tail) - @m.xamp.x2.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let cascode1 = 1e3*(v(xamp.x1.src) - v(xamp.x1.tail) - @m.xamp.x1.xcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cascode2 = 1e3*(v(xamp.x2.src) - v(xamp.x2.tail) - @m.xamp.x2.xcascode.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pairm1 = 1e3*((v(xamp.midp) + v(xamp.midn))/2 - v(xamp.x1.src) - @m.xamp.x1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pairm2 = 1e3*((v(outp) + v(outn))/2 - v(xamp.x2.src) - @m.xamp.x2.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ratio1 = ipair1/imirror1
let ratio2 = ipair2/imirror2
let vcm1 = v(xamp.x1.cm)
let vcm2 = v(xamp.x2.cm)
let vout1 = (v(xamp.midp) + v(xamp.midn))/2
let vout2 = (v(outp) + v(outn))/2
let ipair1_ua = 1e6*ipair1
let ipair2_ua = 1e6*ipair2
let ibias1_ua = 1e6*i(vib1)
let ibias2_ua = 1e6*i(vib2)
echo "if1_tail_margin_mv = $&headroom1"
echo "if1_cascode_margin_mv = $&cascode1"
echo "if1_pair_margin_mv = $&pairm1"
echo "if1_pair_ratio = $&ratio1"
echo "if1_pair_ua = $&ipair1_ua"
echo "if1_bias_ua = $&ibias1_ua"
echo "if1_mirror_ratio = $&ratio_mirror1"
echo "if1_vcm = $&vcm1"
echo "if1_vout = $&vout1"
echo "if2_tail_margin_mv = $&headroom2"
echo "if2_cascode_margin_mv = $&cascode2"
echo "if2_pair_margin_mv = $&pairm2"
echo "if2_pair_ratio = $&ratio2"
echo "if2_pair_ua = $&ipair2_ua"
echo "if2_bias_ua = $&ibias2_ua"
echo "if2_mirror_ratio = $&ratio_mirror2"
echo "if2_vcm = $&vcm2"
echo "if2_vout = $&vout2"
.endc

.end
