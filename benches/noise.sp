* noise.sp    input-referred noise at the trip

.param vcm = 0.55
.csparam vdd = {vdd}
.csparam vcm = {vcm}

* ---------------------------------------------------------------------------
* Supply, reference and load
* ---------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm, code 32
* ---------------------------------------------------------------------------
vinp  inps  0     dc {vcm} ac 1
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core

.control
set num_threads = 1
save all

* ---------------------------------------------------------------------------
* Trip, where outa equals g78
* ---------------------------------------------------------------------------
* outa is the preamp's output, the last linear node before the latch, so
* the noise is read there and referred back through its gain.
let lo = vcm - 0.02
let hi = vcm + 0.02
dc vinp $&lo $&hi 0.1m
meas dc trip when v(xdut.outa)=v(xdut.g78) cross=1
set trip = "$&trip"
alter vinp dc = $trip

* ---------------------------------------------------------------------------
* Gain and noise, 1 kHz to 16 MHz
* ---------------------------------------------------------------------------
ac dec 20 1k 16meg
meas ac gain find vm(xdut.outa) at=1k
set gain = "$&gain"
noise v(xdut.outa) vinp dec 20 1k 16meg
setplot noise2
let noise_uv = 1e6 * inoise_total
* 20 points a decade from 1 kHz, so point 60 is 1 MHz, above the flicker corner
let density_nv = 1e9 * noise1.inoise_spectrum[60]
echo "outa_gain = $gain"
echo "noise_1meg_nv = $&density_nv"
echo "noise_uv = $&noise_uv"
.endc
.end
