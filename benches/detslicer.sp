detector and slicer, keyed 20 MHz tone at the slow-corner amplitude

* kw_if2 output from 3 mV at the mixer input, ifchain bench at ss (if_out_pk_mv, rout_kohm / 2)
.param vif_pk = 437.5e-3
.param rif = 13.5e3
.param fif = 20e6
.param vcm_if = {vdd - 0.3}

* supply, bias block and threshold
vsup vdd 0 {vdd}
rsup vdd vdda 1
xbias vdda 0 ibmix ibif1 ibif2 ibdet ibslc kw_bias
ith vdda th 17u
rth vdda th 1meg

* keyed tone: quiet, then mark space mark space at 500 ns a bit
venv env 0 pwl(0 0 0.5u 0 0.51u 1 1.0u 1 1.01u 0 1.5u 0 1.51u 1 2.0u 1 2.01u 0)
bifp srcp 0 v = vcm_if + 0.5*vif_pk*v(env)*sin(2*pi*fif*time)
bifn srcn 0 v = vcm_if - 0.5*vif_pk*v(env)*sin(2*pi*fif*time)
rifp srcp inp {rif}
rifn srcn inn {rif}

xdet vdda 0 inp inn th det ref ibdet kw_det
xslc vdda 0 ref det out ibslc kw_slicer

* bit clock, rising at mid-bit
vclk clksrc 0 pulse(0 {vdd} 0.249u 2n 2n 248n 500n)
rclk clksrc clk 1k
xff clk out 0 0 vdda vdda q sky130_fd_sc_hd__dfxtp_1

.control
save v(det) v(ref) v(q) v(out) v(vdda)
tran 1n 2.4u 0 0.2n

* linearize onto the 1 ns tstep grid so that samples are read by index
linearize v(det) v(ref) v(q) v(vdda)
let grid = 1e-9
let diff = v(det) - v(ref)
let half = v(vdda)[100]/2

* clock edges at mid-bit; q is read 100 ns after each edge
compose tsample values 0.25e-6 0.75e-6 1.25e-6 1.75e-6 2.25e-6
compose expect values 0 1 0 1 0
let errors = 0
let least = 1e3
let k = 0
while k lt 5
  let at = floor(tsample[k]/grid + 0.5)
  let bit = v(q)[at + 100] gt half
  if bit ne expect[k]
    let errors = errors + 1
  end
  let margin = 1e3*diff[at]*(1 - 2*expect[k])
  if margin lt least
    let least = margin
  end
  let k = k + 1
end
let resolved = errors eq 0

* residue 50 ns before each space sample that follows a mark, against the
* end of the quiet window
let det_ref_0 = 1e3*diff[floor(0.45e-6/grid + 0.5)]
let det_ref_1 = 1e3*diff[floor(1.2e-6/grid + 0.5)]
let det_ref_2 = 1e3*diff[floor(2.2e-6/grid + 0.5)]

echo "resolved = $&resolved"
echo "det_ref_mv_0 = $&det_ref_0"
echo "det_ref_mv_1 = $&det_ref_1"
echo "det_ref_mv_2 = $&det_ref_2"
echo "margin_mv = $&least"
.endc
.end
