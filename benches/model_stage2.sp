* --------------------------------------------------------------------------
* model_stage2.sp    stage 2 current against outa and out2
* --------------------------------------------------------------------------
* outa is held at g78 plus vdel and out2 at vout2, with the input at the
* trip. The current of vout2 is the current that stage 2 drives into out2.

eout  xo    0     g78 0 1
vdel  outa  xo    dc 0 ac 0
vout2 out2  0     0.6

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

* gate-drain coupling of M9, outa driven, out2 held at mid-rail
let middle = vdd / 2
alter vout2 dc = $&middle
alter vdel ac = 1
save i(vout2)
ac lin 1 10meg 10meg
let coupling_ff = 1e15 * imag(i(vout2)) / (2 * pi * 10e6)
echo "miller_ff = $&coupling_ff"
.endc
.end
