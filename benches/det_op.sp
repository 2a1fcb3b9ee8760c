detector operating point with no input

vsup vdd 0 {vdd}
rsup vdd vdda 1
ibias vdda bias 5u
rbias vdda bias 10meg
ith vdda th 17u
rth vdda th 1meg
vin in 0 {vdd - 0.3}
xdut vdda 0 in in th det ref bias kw_det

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
echo "det_minus_ref_mv = $&det_minus_ref"
echo "i_det_ua = $&idet"
echo "i_ref_ua = $&iref"
echo "i_th_ua = $&ith_copy"
.endc
.end
