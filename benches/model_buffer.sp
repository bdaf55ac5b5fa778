* --------------------------------------------------------------------------
* model_buffer.sp    out2 levels that flip the buffer, and its ramp delay
* --------------------------------------------------------------------------
* out2 is forced by a source, which takes stage 2's current, and swept up
* and then down, because the buffer latches. A ramp of about 10 mV/ns up
* and down (vdd - 0.2 V in 100 ns) then gives the delay from each level to OUT at mid-rail.

vforce out2  0     dc 0 pwl(0 0.1 20n 0.1 {20n + 100n * (vdd - 0.2)} {vdd - 0.1}
+                       200n {vdd - 0.1} {200n + 100n * (vdd - 0.2)} 0.1)

.control
set num_threads = 1
save v(OUT) v(out2)
let half = vdd / 2
dc vforce 0 $&vdd 1m
meas dc up_v when v(OUT)=$&half fall=1
set up_v = "$&up_v"
dc vforce $&vdd 0 -1m
meas dc down_v when v(OUT)=$&half rise=1
set down_v = "$&down_v"

tran 0.05n 350n
meas tran up_at   when v(out2)=$up_v rise=1
meas tran out_low when v(OUT)=$&half fall=1
meas tran down_at when v(out2)=$down_v fall=1
meas tran out_high when v(OUT)=$&half rise=1
let ramp_ns = 0.5e9 * (out_low - up_at + out_high - down_at)
echo "buffer_up_v = $up_v"
echo "buffer_down_v = $down_v"
let rate = (vdd - 0.2) / 100
echo "buffer_rate_v_per_ns = $&rate"
echo "buffer_ramp_ns = $&ramp_ns"
.endc
.end
