* trimrange.sp    trip points across the trim codes

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd  = 1.2
.param code = 32

* supply and reference
vdd   VDD   0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p

* inputs and reference at 0.55 V
vinp  inps  0     0.55
vinn  inns  0     0.55
vref  refs  0     0.55
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k

* trim code bits, test low
vtest TEST  0     0
vt0   TRIM0 0     {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1   TRIM1 0     {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2   TRIM2 0     {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3   TRIM3 0     {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4   TRIM4 0     {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5   TRIM5 0     {vdd * (floor(code / 32) - 2 * floor(code / 64))}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 VDD riobulkcomp_core
xload nc  OUT VDD VSS sg13g2_inv_1

.control
set num_threads=1
save v(VDD) v(inps) v(INP) v(INN) v(OUT)

* --------------------------------------------------------------------------
* Trip search at each code
* --------------------------------------------------------------------------
* A 1 mV sweep over +-150 mV brackets the trip, then a 0.1 mV sweep over the
* bracket is interpolated at mid-rail. More than one edge, or none, is
* reported and leaves that code without a trip, so no range is printed.
foreach code 0 8 16 24 32 40 48 56 63
  alterparam code = $code
  reset
  set start = 0.40
  set stop  = 0.70
  set step  = 1m

  foreach pass 1 2
    destroy all
    dc vinp $start $stop $step
    let half  = v(VDD)[0] / 2
    let high  = v(OUT) gt half
    let count = length(high)
    let edges = high[1, count - 1] - high[0, count - 2]
    let turns = floor(mean(abs(edges)) * (count - 1) + 0.5)
    let rise  = floor(count * (1 - mean(high)) + 0.5)

    if turns ne 1 or high[0] ne 0
      echo "trimrange: $&turns output edges at code $code, sweep $pass"
      set failed = 1
      break
    end

    if $pass eq 1
      let low_edge  = v(inps)[rise - 1] - 0.5m
      let high_edge = v(inps)[rise] + 0.5m
      set start = "$&low_edge"
      set stop  = "$&high_edge"
      set step  = 0.1m
    else
      let below = v(INP)[rise - 1] - v(INN)[rise - 1]
      let above = v(INP)[rise] - v(INN)[rise]
      let share = (half - v(OUT)[rise - 1]) / (v(OUT)[rise] - v(OUT)[rise - 1])
      let trip  = 1000 * (below + share * (above - below))
      set trip$code = "$&trip"
      echo "trip{$code}_mv = $&trip"
    end
  end
end

* --------------------------------------------------------------------------
* Range for each sign
* --------------------------------------------------------------------------
if $?failed
  echo "trimrange: a trip point is missing, no range"
else
  let trip0     = $trip0
  let trip32    = $trip32
  let trip63    = $trip63
  let span_low  = abs(trip0 - trip32)
  let span_high = abs(trip63 - trip32)
  let range_mv  = (span_low + span_high - abs(span_low - span_high)) / 2
  echo "range_mv = $&range_mv"
end
.endc
.end
