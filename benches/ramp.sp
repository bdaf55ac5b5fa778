* ramp.sp    slow ramps through the trips under ripple and noise

.include spice/riobulkcomp.spice
.include spice/wireloads.spice

.param vcm    = 0.55
.param hyst   = 0
.param noise  = 620u
.param rate   = 1e3
.param centre = 0.55
.param span   = {5m + 2.5m * (hyst == 1) + 5m * (hyst == 2) + 10m * (hyst == 3)}
.csparam vcm = {vcm}
.csparam vripple = {vripple}
.csparam rate = {rate}
.csparam span = {span}
.csparam noise = {noise}
.csparam hyst = {hyst}

* ---------------------------------------------------------------------------
* Supply with 25 MHz ripple
* ---------------------------------------------------------------------------
vdd   VDD   0     pwl(0 {vripple} 0.2u {vripple} 0.2005u {vripple+50m} 0.2195u {vripple+50m}
+                     0.2205u {vripple-50m} 0.2395u {vripple-50m} 0.24u {vripple}) r=0.2u
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Input ramp with seeded noise
* ---------------------------------------------------------------------------
* Up from the centre less the span to the centre plus the span, then back,
* at 1 mV/us. The span is the nominal half width plus 5 mV. The noise has
* the rms that .noise gives at the typical corner.
.param sweep = {2 * span / rate}
vramp inps  inpn  dc {vcm} pwl(0 {centre-span} 0.5u {centre-span} {0.5u+sweep} {centre+span}
+                             {1u+sweep} {centre+span} {1u+2*sweep} {centre-span})
vnoise inpn 0     dc 0 pwl(0 0 1 0)
vinn  inns  0     {vcm}
vref  refs  0     {vcm}
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* code 32, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vripple}
vh0   HYST0 0     {vripple * ((hyst == 1) + (hyst == 3))}
vh1   HYST1 0     {vripple * (hyst >= 2)}

.option klu rshunt=1e12

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 VDD riobulkcomp_core

.control
set num_threads = 1
let half = vripple / 2
set half = "$&half"
save OUT inps

* centre from the DC trip at HYST 00
set setting = "$&hyst"
alterparam hyst = 0
reset
let lo = vcm - 0.03
let hi = vcm + 0.03
dc vramp $&lo $&hi 0.1m
meas dc trip when v(OUT)=$half cross=1
set centre = "$&trip"
destroy all
alterparam hyst = $setting
alterparam centre = $centre
reset

* Gaussian samples every 31 ns, drawn under the header's fixed seed and
* joined by straight lines. trrandom steps at each sample and stalls the
* run at the input steps.
let sweep = 2 * span / rate
let finish = 1u + 2 * sweep
let samples = floor(finish / 31n) + 2
let gauss = sgauss(vector(samples))
let noise_pwl = vector(2 * samples)
let index = 0
while index < samples
  let noise_pwl[2 * index] = 31n * index
  let noise_pwl[2 * index + 1] = noise * gauss[index]
  let index = index + 1
end
alter @vnoise[pwl] = noise_pwl

let turn = 1u + sweep
tran 0.5n $&finish
let high = v(OUT) gt 0.5 * v(VDD)
let count = length(high)
let change = abs(high[1, count - 1] - high[0, count - 2])
let moment = time[1, count - 1]
let rising = (moment lt turn)
let edges_up = floor(mean(change * rising) * length(change) + 0.5)
let edges_down = floor(mean(change * (1 - rising)) * length(change) + 0.5)
meas tran up_at when v(OUT)=$half rise=1
meas tran down_at when v(OUT)=$half fall=1 from=$&turn
meas tran up_v find v(inps) at=up_at
meas tran down_v find v(inps) at=down_at
let width_mv = 1000 * (up_v - down_v)
echo "edges_up = $&edges_up"
echo "edges_down = $&edges_down"
echo "first_width_mv = $&width_mv"
.endc
.end
