detector operating point with no input

vsup vdd 0 {vdd}
rsup vdd vdda 1

* bias from kw_bias, each output into its own block's bias device
xbias vdda 0 ibmix ibif1 ibif2 bias ibslc vdda fast kw_bias
xmixdiode ibmix ibmix 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xif1diode ibif1 ibif1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xif2diode ibif2 ibif2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

ith vdda th 17u
rth vdda th 1meg
vin in 0 {vdd - 0.3}
xdut vdda 0 in in th det ref bias vdda fast kw_det
xslc vdda 0 ref det out ibslc vdda kw_slicer

* load copies that read each branch current at its own drain voltage
edet cd 0 xdut.drd 0 1
vdet vdda pd 0
xrdet pd cd 0 sky130_fd_pr__res_high_po w=2.85 l=130
eref cr 0 xdut.drr 0 1
vref vdda pr 0
xrref pr cr 0 sky130_fd_pr__res_high_po w=2.85 l=130

.control
op
let det_minus_ref = 1e3*(v(det) - v(ref))
let idet = 1e6*i(vdet)
let iref = 1e6*i(vref)
let ith_copy = iref - idet
let tail_vds = 1e3*v(xdut.src)
echo "det_minus_ref_mv = $&det_minus_ref"
echo "i_det_ua = $&idet"
echo "i_ref_ua = $&iref"
echo "i_th_ua = $&ith_copy"
echo "tail_vds_mv = $&tail_vds"
.endc
.end
