* --------------------------------------------------------------------------
* model_outa.sp    outa capacitance, out2 held
* --------------------------------------------------------------------------
* out2 is held at mid-rail, so the gate-drain capacitance of M9 is counted
* once, to ground, and the gain of stage 2 does not multiply it. The reading
* is taken at 10 MHz, near the outa pole.

vout2 out2  0     {vdd / 2}
iouta 0     outa  dc 0 ac 1

.control
set num_threads = 1
save v(outa)
ac lin 1 10meg 10meg
let outa_ff = 1e15 * imag(1 / v(outa)) / (2 * pi * 10e6)
echo "outa_ff = $&outa_ff"
.endc
.end
