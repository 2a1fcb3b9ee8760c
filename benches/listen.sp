kw_rx one listen window with no carrier, window energy, off current and average listen power

.include circuits/kw_ifamp.spice
.include circuits/kw_rx.spice

* The window of the listen scheduler with no mark heard: 0.5 us for the host's clocks,
* 1 us for the reset synchroniser, 6 turn-on bits and 4 listen bits at 500 ns.
.param ten = 0.5u
.param twindow = 6.5u
.param toff = 1m
.param tread = 100u
.param period = {256/32768}
.param flo = 380e6
.csparam ten = {ten}
.csparam twindow = {twindow}
.csparam toff = {toff}
.csparam tread = {tread}
.csparam period = {period}

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* receiver
xdut vdd 0 rfp rfn lop lon ith dout en kw_rx
cdout dout 0 5f

* EN from the scheduler's logic, 2 ns edges through 1 kohm
ven enwave 0 pwl(0 0 {ten} 0 {ten+2n} 1 {ten+twindow} 1 {ten+twindow+2n} 0)
ben ensrc 0 v = {vdd}*v(enwave)
ren ensrc en 1k

* quiet rf source, 2 x 50 ohm into a 100 ohm termination
rsp rfp 0 50
rsn rfn 0 50
rterm rfp rfn 100

* The host runs its LO only while EN is high. A pulse source would keep setting breakpoints
* through the off period, so the LO is a squared sine with edges of about 80 ps instead.
blop losp 0 v = {vdd}*v(enwave)*(1 + tanh(10*sin(2*pi*{flo}*time)))/2
blon losn 0 v = {vdd}*v(enwave)*(1 - tanh(10*sin(2*pi*{flo}*time)))/2
rlop losp lop 50
rlon losn lon 50

* threshold current from the host's pfet_01v8_lvt mirror on the receiver's supply
* The host keeps its reference on throughout, so that only kw_det's switch stops the current.
vhost vhost 0 {vdd}
ithref thg 0 17u
xthd thg thg vhost vhost sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtho ith_src thg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
vith ith_src ith 0

.control
let tstop = $&ten + $&twindow + $&toff
let tstop_value = tstop
set tstop_text = "$&tstop_value"
save v(en) v(vsupply) i(vsupply) i(vith)
* The step is left to the truncation error while the LO runs, and may grow to 1 us once it has
* stopped. Without a TMAX ngspice would cap the step at TSTEP through the whole millisecond.
tran 100p $tstop_text 0 1u

let ten = $&ten
let tfall = ten + $&twindow
let tstop = $tstop_text
let period = $&period
let power = -v(vsupply)*i(vsupply)

* on current in the listen bits, the last 2 us of the window
let tlisten = tfall - 2u
meas tran ion avg i(vsupply) from=$&tlisten to=$&tfall
meas tran ithon avg i(vith) from=$&tlisten to=$&tfall

* off current and threshold current at the end of the record, a millisecond after EN falls
let toff_begin = tstop - $&tread
meas tran ioff avg i(vsupply) from=$&toff_begin to=$&tstop
meas tran ithoff avg i(vith) from=$&toff_begin to=$&tstop
meas tran poff avg power from=$&toff_begin to=$&tstop

* The record's energy counts the window and the whole decay after it. The rest of the
* period is taken at the off power read at the end of the record.
meas tran energy integ power from=0 to=$&tstop
let span = tstop
let listen_uw = 1e6*(energy + poff*(period - span))/period
let window_nj = 1e9*(energy - poff*span)

let on_ua = -1e6*ion
let ith_on_ua = 1e6*ithon
let off_ua = -1e6*ioff
let ith_off_na = 1e9*ithoff
let period_ms = 1e3*period
echo "on_ua = $&on_ua"
echo "ith_on_ua = $&ith_on_ua"
echo "off_ua = $&off_ua"
echo "ith_off_na = $&ith_off_na"
echo "window_nj = $&window_nj"
echo "period_ms = $&period_ms"
echo "listen_uw = $&listen_uw"
rusage all
.endc
.end
