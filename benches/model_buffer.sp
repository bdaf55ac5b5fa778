* --------------------------------------------------------------------------
* model_buffer.sp    buffer thresholds and its input node x
* --------------------------------------------------------------------------
* out2 is forced by a source, which takes stage 2's current, and swept up
* and then down, because the buffer latches. x is the buffer's internal
* node, reached by its hierarchical name. It hangs on 1 TOhm from vnode for
* the threshold sweeps and is forced through 1 mOhm after them.

vforce out2  0     0
vnode  xf    0     dc 0 ac 0
rnode  xf    xdut.xbuffer.x 1e12

.control
set num_threads = 1
save v(OUT)
let half = vdd / 2
dc vforce 0 $&vdd 1m
meas dc up_v when v(OUT)=$&half fall=1
set up_v = "$&up_v"
dc vforce $&vdd 0 -1m
meas dc down_v when v(OUT)=$&half rise=1
echo "buffer_up_v = $up_v"
echo "buffer_down_v = $&down_v"
set down_v = "$&down_v"
destroy all
alter rnode = 1m

* current into x against out2 (inner, 49 levels) and x (outer, 25 levels),
* each from 0 to vdd. The stops lie half a step beyond the last point.
save i(vnode)
let out2_step = vdd / 48
let out2_stop = vdd + out2_step / 2
let node_step = vdd / 24
let node_stop = vdd + node_step / 2
dc vforce 0 $&out2_stop $&out2_step vnode 0 $&node_stop $&node_step
wrdata model_buffer_table.txt i(vnode)
destroy all

* capacitance of x at each level of the table, out2 between the thresholds
let middle = ($up_v + $down_v) / 2
alter vforce dc = $&middle
alter vnode ac = 1
set index = 0
while $index < 25
  let level = $index * vdd / 24
  alter vnode dc = $&level
  save i(vnode)
  ac lin 1 10meg 10meg
  let node_ff = -1e15 * imag(i(vnode)) / (2 * pi * 10e6)
  echo "node_ff_$index = $&node_ff"
  let next = $index + 1
  set index = "$&next"
  destroy all
end
.endc
.end
