* --------------------------------------------------------------------------
* model_stage2.sp    stage 2 current and capacitances
* --------------------------------------------------------------------------
* outa is held at g78 plus vdel and out2 at vout2, with the input at the
* trip. The current of vout2 is the current that stage 2 drives into out2.

eout  xo    0     g78 0 1
vdel  outa  xo    dc 0 ac 0
vout2 out2  0     dc 0.6 ac 0

.control
set num_threads = 1

* 41 by 25 grid, outa - g78 from -0.5 V to 0.5 V and out2 from 0 to vdd
save i(vout2)
* The stops lie half a step beyond the last point, so that rounding drops
* no point.
let level_step = vdd / 24
let level_stop = vdd + level_step / 2
dc vdel -0.5 0.5125 25m vout2 0 $&level_stop $&level_step
wrdata model_stage2_table.txt i(vout2)
destroy all

* Capacitances of outa and out2 at each out2 level of the table, outa at g78.
* Each node is driven in turn with the other held, and the current of the
* holding source gives the coupling. M9 couples the two nodes unequally, so
* both directions are read.
set index = 0
while $index < 25
  let level = $index * vdd / 24
  alter vout2 dc = $&level
  alter vdel ac = 1
  alter vout2 ac = 0
  save i(vdel) i(vout2)
  ac lin 1 10meg 10meg
  let outa_ff    = -1e15 * imag(i(vdel)) / (2 * pi * 10e6)
  let forward_ff = 1e15 * imag(i(vout2)) / (2 * pi * 10e6)
  echo "outa_ff_$index = $&outa_ff"
  echo "forward_ff_$index = $&forward_ff"
  destroy all
  alter vdel ac = 0
  alter vout2 ac = 1
  save i(vdel) i(vout2)
  ac lin 1 10meg 10meg
  let reverse_ff = 1e15 * imag(i(vdel)) / (2 * pi * 10e6)
  let out2_ff    = -1e15 * imag(i(vout2)) / (2 * pi * 10e6)
  echo "reverse_ff_$index = $&reverse_ff"
  echo "out2_ff_$index = $&out2_ff"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc
.end
