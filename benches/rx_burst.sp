kw_rx burst 1011 at 2 Mb/s after 0.5 us without carrier

.include circuits/kw_ifamp.spice
.include circuits/kw_rx.spice

.param tbit = 500n
.param tquiet = 500n
.param tedge = 10n
.param frf = 400e6
.param flo = 380e6
.param tlo = {1/flo}
.param tlo_edge = 100p
.param tclk_edge = 2n

* The LO runs for tpre before the record starts, as it does in a receiver in use. Started
* with the record, it turns the mixer's output offset into a step of up to about 20 mV that
* the AC-coupled chain takes about 0.6 us to lose at ss, which reads as a mark at 0.25 us.
.param tpre = 1u
.csparam tpre = {tpre}
.csparam frf = {frf}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* receiver
xdut vdd 0 rfp rfn lop lon ith dout vdd kw_rx

* sampling flip-flop
xsample clk dout 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
cq q 0 5f

* rf source, keyed 0 1011, 2 x 50 ohm into a 100 ohm termination
* the ac sources find the input divider, and vamp is then set from it
vamp amp 0 {vin_pk}
venv env 0 pwl(0 0 {tpre+tquiet} 0 {tpre+tquiet+tedge} 1
+ {tpre+tquiet+tbit} 1 {tpre+tquiet+tbit+tedge} 0
+ {tpre+tquiet+2*tbit} 0 {tpre+tquiet+2*tbit+tedge} 1
+ {tpre+tquiet+4*tbit} 1 {tpre+tquiet+4*tbit+tedge} 0)
brfp rfp_emf 0 v = 0.5*v(amp)*v(env)*sin(2*pi*{frf}*time)
brfn rfn_emf 0 v = -0.5*v(amp)*v(env)*sin(2*pi*{frf}*time)
vacp rfp_emf rfp_ac dc 0 ac 0.5
vacn rfn_emf rfn_ac dc 0 ac 0.5 180
rsp rfp_ac rfp 50
rsn rfn_ac rfn 50
rterm rfp rfn 100

* lo, rail to rail, complementary
vlop losp 0 pulse(0 {vdd} 0 {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
vlon losn 0 pulse({vdd} 0 0 {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
rlop losp lop 50
rlon losn lon 50

* bit clock, rising at mid-bit
vclk clksrc 0 pulse(0 {vdd} {tpre+tbit/2-tclk_edge/2} {tclk_edge} {tclk_edge} {tbit/2-tclk_edge} {tbit})
rclk clksrc clk 1k

* threshold current from the supply, ten times the step, with its source resistance
ith vdd ith 17u
rith vdd ith 1meg

.control
* source amplitude for vin_pk at the pins
op
let target = v(amp)
set target = $&target
ac lin 1 $&frf $&frf
let emf = $target/mag(v(rfp) - v(rfn))
alter vamp dc = $&emf
set tpre_value = "$&tpre"

save v(q) v(xdut.det) v(xdut.ref) v(rfp) v(rfn) v(vsupply) i(vsupply)
* record of 2.6 us after the LO's lead
* A 100 ps step cap, about 26 points an LO period, with the truncation error shortening the
* step at the LO's edges. On copies of the CI decks it read the same bits as 50 ps, the least
* margin 0.15 mV lower at tt and 1 mV (12.188 against 12.334 mV), 0.04 and 0.08 mV lower at
* ff and in draw 1 at ss at 3 mV, and the supply power within 0.01%, in 72 to 77% of the
* Newton iterations. 50 ps had read within 0.05 mV of 25 ps. A cap of 1 ns moved the margin at
* tt and 1 mV by 2.1 mV.
let tstop = tpre + 2.6u
tran 100p $&tstop 0 100p
let tpre = $tpre_value
meas tran vdd_level find v(vsupply) at=0.2u
let slice = v(xdut.ref) - v(xdut.det)
let vin = v(rfp) - v(rfn)

* one sample in the quiet window, then one at mid-bit
compose trecord_sample values 0.25e-6 0.75e-6 1.25e-6 1.75e-6 2.25e-6
compose expected values 0 1 0 1 1
let tsample = trecord_sample + tpre

let bit_errors = 0
let decoded_word = 0
let margin = 1e3
let index = 0
repeat 5
  let tq = tsample[index] + 20n
  let ts = tsample[index]
  let qlevel = -1
  let slicein = 1e3
  meas tran qlevel find v(q) at=$&tq
  meas tran slicein find slice at=$&ts
  let bit = qlevel gt vdd_level/2
  let trecord = ts - tpre
  echo "sample at $&trecord s: $&bit"
  let decoded_word = 2*decoded_word + bit

  * a failed find keeps its start value and counts as an error
  if qlevel lt -0.5
    let bit_errors = bit_errors + 1
  else
    if bit ne expected[index]
      let bit_errors = bit_errors + 1
    end
  end
  if slicein gt 100
    echo "error: no slicer input at $&trecord s"
    let bit_errors = bit_errors + 1
    let margin = -1e3
  else
    let sign = 2*expected[index] - 1
    let sample_margin = 1e3*sign*slicein
    if sample_margin lt margin
      let margin = sample_margin
    end
  end
  let index = index + 1
end

let tmid = tpre + 1.25u
let tfrom = tpre + 0.3u
let tto = tpre + 2.5u
let tmark = tpre + 0.6u
let tmark_end = tpre + 0.95u
meas tran slicer_mid find slice at=$&tmid
meas tran isupply avg i(vsupply) from=$&tfrom to=$&tto
* carrier amplitude at the pins over the first mark, by its Fourier component at frf, which
* leaves out the LO kickback that a peak reading would include
let vin_cos = vin*cos(2*pi*$&frf*time)
let vin_sin = vin*sin(2*pi*$&frf*time)
meas tran vin_cos_int integ vin_cos from=$&tmark to=$&tmark_end
meas tran vin_sin_int integ vin_sin from=$&tmark to=$&tmark_end
let vin_meas = 2*sqrt(vin_cos_int^2 + vin_sin_int^2)/(tmark_end - tmark)

let decoded = bit_errors eq 0
let supply_mw = -1e3*vdd_level*isupply
let slicer_1250_mv = -1e3*slicer_mid
let vin_meas_mv = 1e3*vin_meas
echo "bit_errors = $&bit_errors"
echo "decoded = $&decoded"
echo "decoded_word = $&decoded_word"
echo "supply_mw = $&supply_mw"
echo "margin_mv = $&margin"
echo "slicer_1250_mv = $&slicer_1250_mv"
echo "vin_meas_mv = $&vin_meas_mv"
rusage all
.endc
.end
