* --------------------------------------------------------------------------
* model_preamp.sp    preamp output current into outa held at g78
* --------------------------------------------------------------------------
* outa is held at g78 plus vdel by an ideal source, whose current is the
* preamp's output current. isteer drives current into g1 and fsteer takes
* the same current out of g2, so the pair is steered from its gates while
* vg carries no extra current.

eout   xo    0     g78 0 1
vdel   outa  xo    0
isteer 0     gx    dc 0
vsteer gx    g1    0
fsteer g2    0     vsteer 1

.control
set num_threads = 1
let input = vcm + trip

* transconductance, input swept about the trip
save i(vdel) v(INP) v(INN)
let low  = input - 10m
let high = input + 10m
dc vinp $&low $&high 1m
wrdata model_gain.txt i(vdel) v(INP)-v(INN)
destroy all

* outa current against outa - g78, input at the trip
save i(vdel)
dc vdel -0.5 0.5125 25m
wrdata model_outa_table.txt i(vdel)
destroy all

* gate steering, both limits and the gate transconductance
save i(vdel) v(g1) v(g2)
dc isteer -40u 40u 1u
wrdata model_steer.txt i(vdel) v(g1)-v(g2)
destroy all

* well transfer, single-ended drive as in the benches
save v(INP) v(INN)
alter vinp ac = 1
ac lin 1 10meg 10meg
let transfer = 1 / (v(INP) - v(INN))
let tau_ns = 1e9 * imag(transfer) / (2 * pi * 10e6)
echo "well_tau_ns = $&tau_ns"
destroy all
alter vinp ac = 0

* current step response to 100 mV steps into the trip
alterparam kick = 0.1
reset
save i(vdel) v(INP) v(INN)
tran 0.1n 400n
wrdata model_step_current.txt i(vdel) v(INP)-v(INN)
.endc
.end
