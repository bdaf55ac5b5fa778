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

* Well time constant against the input difference, single-ended drive as in
* the benches, read at the wells behind the series test switches. The switch
* resistance moves with the input, strongly at the slow corner, so the
* constant is taken from 150 mV below to 150 mV above INN.
alter vinp ac = 1
set offsets = ( -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15 )
set index = 0
foreach offset $offsets
  let level = vcm + $offset
  alter vinp dc = $&level
  save v(xdut.wp) v(xdut.wn)
  ac lin 1 10meg 10meg
  let transfer = 1 / (v(xdut.wp) - v(xdut.wn))
  let tau_ns = 1e9 * imag(transfer) / (2 * pi * 10e6)
  echo "well_tau_ns_$index = $&tau_ns"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
let input = vcm + trip
alter vinp ac = 0
alter vinp dc = $&input

* current step response to 100 mV steps into the trip. The current takes
* more than 100 ns to settle to its last percent after the step out of the
* trip, and the fitted zero moved by 1 percent when the steps were brought
* forward to 20 ns and 120 ns, so they stay at 100 ns and 300 ns.
alterparam kick = 0.1
reset
save i(vdel) v(xdut.wp) v(xdut.wn)
tran 0.1n 400n
wrdata model_step_current.txt i(vdel) v(xdut.wp)-v(xdut.wn)
destroy all

* --------------------------------------------------------------------------
* Supply and temperature grid
* --------------------------------------------------------------------------
* The transconductance and the steering limits at each point of the trips
* deck's grid, for the share of the offset that the loads and mirrors make.
* One nested sweep holds both: the input at the corner's trip and 10 mV
* either side, inside, and no steering or 40 uA either way, outside. The
* stops lie half a step beyond the last point, so that rounding drops no
* point.
alterparam kick = 0
set supplies = ( 1.0 1.0 1.0 1.2 1.2 1.2 1.32 1.32 1.32 )
set temps    = ( -40 27 105 -40 27 105 -40 27 105 )
set names    = ( v1v0_tm40 v1v0_t27 v1v0_t105 v1v2_tm40 v1v2_t27 v1v2_t105 v1v32_tm40 v1v32_t27 v1v32_t105 )

foreach index 1 2 3 4 5 6 7 8 9
  alterparam vdd = $supplies[$index]
  reset
  option temp = $temps[$index]
  destroy all
  let low  = vcm + trip - 10m
  let high = vcm + trip + 15m
  save i(vdel) v(INP) v(INN)
  dc vinp $&low $&high 10m isteer -40u 60u 40u
  wrdata model_grid_{$names[$index]}.txt i(vdel) v(INP)-v(INN)
end
.endc
.end
