* --------------------------------------------------------------------------
* model_buffer.sp    out2 levels that flip the buffer
* --------------------------------------------------------------------------
* out2 is forced by a source, which takes stage 2's current, and swept up
* and then down, because the buffer latches.

vforce out2  0     0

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
.endc
.end
