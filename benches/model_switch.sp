* --------------------------------------------------------------------------
* model_switch.sp    well difference left in test mode
* --------------------------------------------------------------------------
* TEST high, with the pins 100 mV either side of REF through 10 kOhm.

.control
set num_threads = 1
let high = vcm + 0.1
let low  = vcm - 0.1
alter vtest dc = $&vdd
alter vinp dc = $&high
alter vinn dc = $&low
op
let feedthrough = (v(xdut.wp) - v(xdut.wn)) / (v(INP) - v(INN))
echo "switch_feedthrough = $&feedthrough"
.endc
.end
