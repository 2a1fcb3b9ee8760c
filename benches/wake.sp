kw_rx wake after turn-on, carrier present from before EN, preamble then a space and 1011

.include circuits/kw_ifamp.spice
.include circuits/kw_rx.spice

* Bits are counted from EN rising. Bits 0 to 5 are the turn-on bits, whose samples are
* ignored, bits 6 to 9 the listen bits, all of them carrier (the preamble), then a
* space and 1011.
.param vin_pk = 3e-3
.param tbit = 500n
.param ten = 0.5u
.param tedge = 10n
.param frf = 400e6
.param flo = 380e6
.param tlo = {1/flo}
.param tlo_edge = 100p
.param tclk_edge = 2n
.param tclk_rise = 400n
.csparam ten = {ten}
.csparam tbit = {tbit}
.csparam tclk_rise = {tclk_rise}
.csparam frf = {frf}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* opmode is 1 only for the operating point under the input calibration
vopmode opmode 0 0

* receiver
xdut vdd 0 rfp rfn lop lon ith dout en kw_rx

* EN from the scheduler's logic, 2 ns edges through 1 kohm
ven enwave 0 pwl(0 0 {ten} 0 {ten+2n} 1)
ben ensrc 0 v = {vdd}*max(v(opmode), v(enwave))
ren ensrc en 1k

* two sampling flip-flops, one on each edge of the bit clock
xsample_rise clk dout 0 0 vdd vdd q_rise sky130_fd_sc_hd__dfxtp_1
xsample_fall clkb dout 0 0 vdd vdd q_fall sky130_fd_sc_hd__dfxtp_1
cq_rise q_rise 0 5f
cq_fall q_fall 0 5f

* bit clock from EN, rising 400 ns into each bit, and its complement
vclk clksrc 0 pulse(0 {vdd} {ten+tclk_rise-tclk_edge/2} {tclk_edge} {tclk_edge} {tbit/2-tclk_edge} {tbit})
vclkb clkbsrc 0 pulse({vdd} 0 {ten+tclk_rise-tclk_edge/2} {tclk_edge} {tclk_edge} {tbit/2-tclk_edge} {tbit})
bclkb clkbgated 0 v = v(clkbsrc)*v(enwave)
rclk clksrc clk 1k
rclkb clkbgated clkb 1k

* rf source, 2 x 50 ohm into a 100 ohm termination, keyed 1111111111 0 1011 from t = 0
* the ac sources find the input divider, and vamp is then set from it
vamp amp 0 {vin_pk}
venv env 0 pwl(0 0 {tedge} 1
+ {ten+10*tbit} 1 {ten+10*tbit+tedge} 0
+ {ten+11*tbit} 0 {ten+11*tbit+tedge} 1
+ {ten+12*tbit} 1 {ten+12*tbit+tedge} 0
+ {ten+13*tbit} 0 {ten+13*tbit+tedge} 1)
brfp rfp_emf 0 v = 0.5*v(amp)*v(env)*sin(2*pi*{frf}*time)
brfn rfn_emf 0 v = -0.5*v(amp)*v(env)*sin(2*pi*{frf}*time)
vacp rfp_emf rfp_ac dc 0 ac 0.5
vacn rfn_emf rfn_ac dc 0 ac 0.5 180
rsp rfp_ac rfp 50
rsn rfn_ac rfn 50
rterm rfp rfn 100

* lo from EN rising, both phases low before
* It starts 0.3 ns after EN, because the bit edges fall on whole LO periods from EN, and an
* LO edge on the same instant as an envelope corner stops the transient with a timestep too small.
vlop losp 0 pulse(0 {vdd} {ten+0.3n} {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
vlon losn 0 pulse(0 {vdd} {ten+0.3n+tlo/2} {tlo_edge} {tlo_edge} {tlo/2-tlo_edge} {tlo})
rlop losp lop 50
rlon losn lon 50

* threshold current from the host's pfet_01v8_lvt mirror on the receiver's supply, started with EN
vhost vhost 0 {vdd}
bthref thg 0 i = 17e-6*max(v(opmode), v(enwave))
xthd thg thg vhost vhost sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtho ith thg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
* source amplitude for vin_pk at the pins, with the receiver on
alter vopmode dc = 1
op
let target = v(amp)
set target = $&target
ac lin 1 $&frf $&frf
let emf = $target/mag(v(rfp) - v(rfn))
alter vamp dc = $&emf
alter vopmode dc = 0

save v(q_rise) v(q_fall) v(xdut.det) v(xdut.ref) v(rfp) v(rfn) v(vsupply)
let tstop = $&ten + 15*$&tbit
let tstop_value = tstop
set tstop_text = "$&tstop_value"
* the step cap of the burst bench, 100 ps; on copies of the CI decks it read the same bits as
* 50 ps and a least margin of 11.711 against 11.824 mV at tt and 1 mV and 21.792 against
* 21.801 mV at ff and 3 mV, in 68 to 71% of the Newton iterations (50 ps had read 11.824 mV
* against 11.825 mV at 25 ps at tt and 1 mV)
tran 100p $tstop_text 0 100p

let ten = $&ten
let tbit = $&tbit
let tclk_rise = $&tclk_rise
let slice = v(xdut.ref) - v(xdut.det)
meas tran vdd_level find v(vsupply) at=0.2u

* expected bits 6 to 14: preamble, space, 1011
compose expected values 1 1 1 1 0 1 0 1 1

* record of each flip-flop: the rising edge samples 400 ns into a bit, the
* falling edge 150 ns into the next
let errors_rise = 0
let errors_fall = 0
let margin_rise = 1e3
let margin_fall = 1e3
let index = 0
repeat 9
  let bit_number = index + 6
  let t_rise = ten + bit_number*tbit + tclk_rise
  let t_fall = ten + bit_number*tbit + tclk_rise - tbit/2
  let sign = 2*expected[index] - 1

  let q = -1
  let slicein = 1e3
  let tq = t_rise + 20n
  meas tran q find v(q_rise) at=$&tq
  meas tran slicein find slice at=$&t_rise
  let bit = q gt vdd_level/2
  if (q lt -0.5) | (bit ne expected[index])
    let errors_rise = errors_rise + 1
  end
  if slicein gt 100
    let errors_rise = errors_rise + 1
    let margin_rise = -1e3
  end
  let bit_margin_rise = 1e3*sign*slicein
  if bit_margin_rise lt margin_rise
    let margin_rise = bit_margin_rise
  end

  let q = -1
  let slicein = 1e3
  let tq = t_fall + 20n
  meas tran q find v(q_fall) at=$&tq
  meas tran slicein find slice at=$&t_fall
  let bit = q gt vdd_level/2
  if (q lt -0.5) | (bit ne expected[index])
    let errors_fall = errors_fall + 1
  end
  if slicein gt 100
    let errors_fall = errors_fall + 1
    let margin_fall = -1e3
  end
  let bit_margin_fall = 1e3*sign*slicein
  if bit_margin_fall lt margin_fall
    let margin_fall = bit_margin_fall
  end

  echo "bit $&bit_number: margin $&bit_margin_rise mV at the rising edge, $&bit_margin_fall mV at the falling edge"
  let index = index + 1
end

* a bit counts when either record is right throughout, as the correlator decodes
let bit_errors = errors_rise
let margin_mv = margin_rise
if errors_fall lt errors_rise
  let bit_errors = errors_fall
  let margin_mv = margin_fall
end
if (errors_fall eq errors_rise) & (margin_fall gt margin_rise)
  let margin_mv = margin_fall
end
let woken = bit_errors eq 0

* carrier at the pins over the preamble's listen bits, by its Fourier component at frf
let vin = v(rfp) - v(rfn)
let tmark = ten + 6*tbit
let tmark_end = ten + 9*tbit
let vin_cos = vin*cos(2*pi*$&frf*time)
let vin_sin = vin*sin(2*pi*$&frf*time)
meas tran vin_cos_int integ vin_cos from=$&tmark to=$&tmark_end
meas tran vin_sin_int integ vin_sin from=$&tmark to=$&tmark_end
let vin_meas_mv = 2e3*sqrt(vin_cos_int^2 + vin_sin_int^2)/(tmark_end - tmark)

echo "errors_rise = $&errors_rise"
echo "errors_fall = $&errors_fall"
echo "bit_errors = $&bit_errors"
echo "woken = $&woken"
echo "margin_mv = $&margin_mv"
echo "vin_meas_mv = $&vin_meas_mv"
rusage all
.endc
.end
