* --------------------------------------------------------------------------
* model_trips.sp    trip against code, supply and temperature
* --------------------------------------------------------------------------

.control
set num_threads = 1
save v(VDD) v(inps) v(INP) v(INN) v(OUT)

* --------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------
* Each bit alone and the test unit at 27 C and 1.2 V, then codes 32 and 0 at
* every other supply and temperature of the grid. Codes 0 and 32 at 27 C
* and 1.2 V are printed a second time under their grid names. The circuit
* is reset once for each supply and temperature, and the code is set by
* altering the bit sources, which needs no reset.
set supplies = ( 1.2 1.0 1.0 1.0 1.2 1.2 1.32 1.32 1.32 )
set temps    = ( 27 -40 27 105 -40 105 -40 27 105 )
set supply_names = ( v1v2 v1v0 v1v0 v1v0 v1v2 v1v2 v1v32 v1v32 v1v32 )
set temp_names   = ( t27 tm40 t27 t105 tm40 t105 tm40 t27 t105 )

* --------------------------------------------------------------------------
* Trip of each case
* --------------------------------------------------------------------------
* A 5 mV sweep over +-150 mV brackets the single output edge, and a 0.1 mV
* sweep over the bracket is interpolated at mid-rail. Each sweep starts
* with an operating point that costs as much as about a hundred points, so
* there are only two. The trips agreed within 1 uV with those of a 10 uV
* sweep at typ.
* The trip is INP - INN at the pins. A sweep without exactly one rising edge
* is reported, and the case prints no trip.
let point = 1
while point le 9
  set supply  = $supplies[$&point]
  set celsius = $temps[$&point]
  alterparam vdd = $supply
  reset
  option temp = $celsius

  if point eq 1
    set labels  = ( code0 bit0 bit1 bit2 bit3 bit4 bit5 test )
    set codes   = ( 0     1    2    4    8    16   32   32   )
    set units   = ( 0     0    0    0    0    0    0    1    )
    set aliases = ( 2     0    0    0    0    0    1    0    )
    let total   = 8
  else
    set name    = "{$supply_names[$&point]}_{$temp_names[$&point]}"
    set labels  = ( "c32_$name" "c0_$name" )
    set codes   = ( 32 0 )
    set units   = ( 0 0 )
    set aliases = ( 0 0 )
    let total   = 2
  end

  let index = 1
  while index le total
    set label = $labels[$&index]
    let code  = $codes[$&index]
    let level = $supply
    let bit0  = level * (code - 2 * floor(code / 2))
    let bit1  = level * (floor(code / 2) - 2 * floor(code / 4))
    let bit2  = level * (floor(code / 4) - 2 * floor(code / 8))
    let bit3  = level * (floor(code / 8) - 2 * floor(code / 16))
    let bit4  = level * (floor(code / 16) - 2 * floor(code / 32))
    let bit5  = level * (floor(code / 32) - 2 * floor(code / 64))
    let unit  = level * $units[$&index]
    alter vt0 dc = $&bit0
    alter vt1 dc = $&bit1
    alter vt2 dc = $&bit2
    alter vt3 dc = $&bit3
    alter vt4 dc = $&bit4
    alter vt5 dc = $&bit5
    alter vunit dc = $&unit
    set start = 0.40
    set stop  = 0.70
    set step  = 5m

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
        echo "model: $&turns output edges for $label, sweep $pass"
        break
      end

      if $pass eq 1
        let low_edge  = v(inps)[rise - 1] - 0.1m
        let high_edge = v(inps)[rise] + 0.1m
        set start = "$&low_edge"
        set stop  = "$&high_edge"
        set step  = 0.1m
      end
      if $pass eq 2
        let below = v(INP)[rise - 1] - v(INN)[rise - 1]
        let above = v(INP)[rise] - v(INN)[rise]
        let share = (half - v(OUT)[rise - 1]) / (v(OUT)[rise] - v(OUT)[rise - 1])
        let trip  = below + share * (above - below)
        echo "trip_$label = $&trip"
        if $aliases[$&index] eq 1
          echo "trip_c32_v1v2_t27 = $&trip"
        end
        if $aliases[$&index] eq 2
          echo "trip_c0_v1v2_t27 = $&trip"
        end
      end
    end
    let index = index + 1
  end
  let point = point + 1
end
.endc
.end
