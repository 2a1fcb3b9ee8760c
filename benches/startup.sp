kw_bias start-up from a supply ramp
.param tramp=1e-6
.csparam tramp={tramp}

vramp vin 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vin vdd 1
xdut vdd 0 imix if1 if2 det slc kw_bias

* block input diodes
vmix imix dmix 0
xlmix dmix dmix 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif1 if1 if1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlif2 if2 if2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldet det det 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlslc slc slc 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steer the reference op to the live state with a nodeset, so that the reference never depends
* on the start-up under test.
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd-0.75}

* Integrate with gear. Trapezoidal ringing in the charge currents of the long mirror devices
* reads as a 6% error in i(vmix).
.options method=gear

.control
set num_threads=1

* reference at the operating point
op
let ib_op_ua = i(vmix)*1e6
echo "ib_op_ua = $&ib_op_ua"
let tstop = tramp + 40e-6
let tmax = tstop/4000
set ib_ref = "$&ib_op_ua"
set t_stop = "$&tstop"
set t_ramp = "$&tramp"

* ramped supply
tran $&tmax $&tstop 0 $&tmax
let ib_op_ua = $ib_ref
let tstop = $t_stop
let tramp = $t_ramp

* settling against the reference
let err = abs(i(vmix)*1e6/ib_op_ua - 1)
let ib_final_ua = i(vmix)[length(err)-1]*1e6
let left_us = (tstop - tramp)*1e6
let started = vecmin(err) <= 0.02
let settle_us = left_us
if err[length(err)-1] <= 0.02
  let tlast = -1
  meas tran tlast when err=0.02 cross=last
  if tlast > tramp
    let settle_us = (tlast - tramp)*1e6
  else
    let settle_us = 0
  end
  if tlast < 0
    echo "error: no crossing of the 2% band found"
    let settle_us = left_us
  end
end
if ib_op_ua < 2 or ib_op_ua > 12
  echo "error: reference current $&ib_op_ua uA is outside 2 to 12 uA"
  let started = 0
  let settle_us = left_us
end
echo "started = $&started"
echo "settle_us = $&settle_us"
echo "ib_final_ua = $&ib_final_ua"
.endc
.end
