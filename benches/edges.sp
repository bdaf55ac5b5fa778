* edges.sp    extra OUT edges inside the hysteresis window

.param vcm    = 0.55
.param noise_rms = 0
.param ripple = 0
.param hyst0  = 1
.param hyst1  = 0
.param nominal = 2.5m
.param centre = 0.55
.param rate   = 2e3
.param window = 4m
.csparam vcm = {vcm}
.csparam vripple = {vripple}
.csparam noise_rms = {noise_rms}
.csparam rate = {rate}
.csparam window = {window}

* ---------------------------------------------------------------------------
* Supply with 25 MHz ripple
* ---------------------------------------------------------------------------
* The trapezoid of the ripple bench, 100 mV peak to peak about vripple,
* entered at its centre at 0.2 us. With ripple at 0 the supply is flat.
.param swing = {50m * ripple}
vdd   VDD   0     pwl(0 {vripple} 0.2u {vripple} 0.2005u {vripple+swing} 0.2195u {vripple+swing}
+                     0.2205u {vripple-swing} 0.2395u {vripple-swing} 0.24u {vripple}) r=0.2u
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Input with seeded noise
* ---------------------------------------------------------------------------
* vnoise carries seeded Gaussian samples every 31 ns, joined by straight
* lines, once the trips are found. trrandom steps at each sample and stalls
* the run with 'timestep too small' at the input steps.
* Trip run: from 40 mV below the centre, a ramp at 2 mV/us through 4 mV
* either side of the nominal rising trip of the setting, then the same down
* through the falling trip. The DC sweeps of setting 00 use the DC value.
.param slow = {2 * window / rate}
vramp inps  inpn  dc {vcm} pwl(0 {centre-40m} 1u {centre-40m} 1.01u {centre+nominal-window}
+                             {1u+slow} {centre+nominal+window} {1.01u+slow} {centre+40m}
+                             {2u+slow} {centre+40m} {2.01u+slow} {centre-nominal+window}
+                             {2u+2*slow} {centre-nominal-window} {2.01u+2*slow} {centre-40m})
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
vh0   HYST0 0     {hyst0 * vripple}
vh1   HYST1 0     {hyst1 * vripple}

.option klu

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 VDD riobulkcomp_core

.control
set num_threads = 1
let half = vripple / 2
set half = "$&half"
save OUT inps

* ---------------------------------------------------------------------------
* Trips without ripple or noise
* ---------------------------------------------------------------------------
* Setting 00 by DC sweeps, settings 01 and 11 by the ramps, whose jumps a
* DC sweep does not converge through. A ramp trip is late by about 0.1 mV.
alterparam hyst0 = 0
reset
let lo = vcm - 0.02
let hi = vcm + 0.02
dc vramp $&lo $&hi 50u
meas dc trip_up when v(OUT)=$half cross=1
set up_00 = "$&trip_up"
dc vramp $&hi $&lo -50u
meas dc trip_down when v(OUT)=$half cross=1
set down_00 = "$&trip_down"
let centre = ($up_00 + trip_down) / 2
set centre = "$&centre"
destroy all

alterparam centre = $centre
alterparam hyst0 = 1
foreach setting 1 3
  if $setting eq 3
    alterparam hyst1 = 1
    alterparam nominal = 10m
  end
  reset
  tran 5n 11u
  let slow = 2 * window / rate
  let rise_end = 1u + slow
  meas tran rise_at when v(OUT)=$half rise=1 from=1u to=$&rise_end
  meas tran fall_at when v(OUT)=$half fall=1 from=$&rise_end
  meas tran trip_rise find v(inps) at=rise_at
  meas tran trip_fall find v(inps) at=fall_at
  let width_mv = 1000 * (trip_rise - trip_fall)
  if $setting eq 1
    set up_01 = "$&trip_rise"
    set down_01 = "$&trip_fall"
    echo "width_01_mv = $&width_mv"
  else
    set up_11 = "$&trip_rise"
    set down_11 = "$&trip_fall"
    echo "width_11_mv = $&width_mv"
  end
  destroy all
end

* ---------------------------------------------------------------------------
* Crossings, then holds inside the window
* ---------------------------------------------------------------------------
* Six segments of 0.9 us, each 0.1 us at its start level, 0.2 us at 2 mV
* beyond the trip, 0.4 us held back inside the window, and 0.2 us back at
* the start level. The first three cross the rising trip and are held 0.5,
* 1 and 2 mV below it, the last three cross the falling trip and are held
* as far above it. An edge in a hold, or a second edge in a step, is extra.
setseed 11
let samples = 180
let gauss = sgauss(vector(samples))
let noise = vector(2 * samples)
let index = 0
while index < samples
  let noise[2 * index] = 31n * index
  let noise[2 * index + 1] = noise_rms * gauss[index]
  let index = index + 1
end
alterparam ripple = 1
foreach setting 1 3 0
  if $setting eq 1
    alterparam hyst0 = 1
    alterparam hyst1 = 0
    set up = $up_01
    set down = $down_01
  end
  if $setting eq 3
    alterparam hyst0 = 1
    alterparam hyst1 = 1
    set up = $up_11
    set down = $down_11
  end
  if $setting eq 0
    alterparam hyst0 = 0
    alterparam hyst1 = 0
    set up = $up_00
    set down = $down_00
  end
  reset
  let pwl = vector(96)
  let index = 0
  let segment = 0
  while segment < 6
    let step = segment % 3
    let back = 0.5m * (1 + step + (step eq 2))
    if segment < 3
      let start = $down - 5m
      let cross = $up + 2m
      let hold  = $up - back
    else
      let start = $up + 5m
      let cross = $down - 2m
      let hold  = $down + back
    end
    let begin = 0.9u * segment
    let pwl[index]      = begin
    let pwl[index + 1]  = start
    let pwl[index + 2]  = begin + 0.1u
    let pwl[index + 3]  = start
    let pwl[index + 4]  = begin + 0.11u
    let pwl[index + 5]  = cross
    let pwl[index + 6]  = begin + 0.3u
    let pwl[index + 7]  = cross
    let pwl[index + 8]  = begin + 0.31u
    let pwl[index + 9]  = hold
    let pwl[index + 10] = begin + 0.7u
    let pwl[index + 11] = hold
    let pwl[index + 12] = begin + 0.71u
    let pwl[index + 13] = start
    let pwl[index + 14] = begin + 0.89u
    let pwl[index + 15] = start
    let index = index + 16
    let segment = segment + 1
  end
  alter @vramp[pwl] = pwl
  alter @vnoise[pwl] = noise
  tran 0.5n 5.4u
  let high = v(OUT) gt 0.5 * v(VDD)
  let count = length(high)
  let change = abs(high[1, count - 1] - high[0, count - 2])
  let moment = time[1, count - 1]
  let extra = 0
  let missed = 0
  let segment = 0
  while segment < 6
    let begin = 0.9u * segment
    let phase = 0
    while phase < 4
      let from = begin + 0.1u * phase
      let to   = from + 0.1u
      if phase eq 1
        let to = begin + 0.3u
      end
      if phase eq 2
        let from = begin + 0.3u
        let to   = begin + 0.7u
      end
      if phase eq 3
        let from = begin + 0.7u
        let to   = begin + 0.9u
      end
      let inside = (moment ge from) and (moment lt to)
      let edges = floor(mean(change * inside) * length(change) + 0.5)
      let expected = 0
      if (phase eq 1) or (phase eq 3)
        let expected = 1
      end
      if (segment eq 3) and (phase eq 0)
        let expected = 1
      end
      if edges > expected
        let extra = extra + edges - expected
      end
      if edges < expected
        let missed = missed + 1
      end
      let phase = phase + 1
    end
    let segment = segment + 1
  end
  if $setting eq 1
    echo "extra_edges = $&extra"
    echo "missed_edges = $&missed"
  end
  if $setting eq 3
    echo "extra_edges_11 = $&extra"
    echo "missed_edges_11 = $&missed"
  end
  if $setting eq 0
    echo "extra_edges_00 = $&extra"
    echo "missed_edges_00 = $&missed"
  end
  destroy all
end
.endc
.end
