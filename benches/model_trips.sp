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
* every supply and temperature of the grid.
set labels   = ( code0 bit0 bit1 bit2 bit3 bit4 bit5 test )
set codes    = ( 0     1    2    4    8    16   32   32   )
set units    = ( 0     0    0    0    0    0    0    1    )
set supplies = ( 1.2   1.2  1.2  1.2  1.2  1.2  1.2  1.2  )
set temps    = ( 27    27   27   27   27   27   27   27   )

foreach grid_code 32 0
  foreach grid_vdd 1.0 1.2 1.32
    foreach grid_temp -40 27 105
      set labels   = ( $labels "c{$grid_code}_{$grid_vdd}_{$grid_temp}" )
      set codes    = ( $codes $grid_code )
      set units    = ( $units 0 )
      set supplies = ( $supplies $grid_vdd )
      set temps    = ( $temps $grid_temp )
    end
  end
end

* --------------------------------------------------------------------------
* Trip of each case
* --------------------------------------------------------------------------
* A 4 mV sweep over +-150 mV brackets the single output edge, a 0.1 mV and
* then a 10 uV sweep narrow it, and the last is interpolated at mid-rail. The trip is INP - INN
* at the pins. A sweep without exactly one rising edge is reported, and the
* case prints no trip.
let index = 1
let total = 26
while index le total
  set label = $labels[$&index]
  alterparam code = $codes[$&index]
  alterparam unit = $units[$&index]
  alterparam vdd  = $supplies[$&index]
  reset
  option temp = $temps[$&index]
  set start = 0.40
  set stop  = 0.70
  set step  = 4m

  foreach pass 1 2 3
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
      let low_edge  = v(inps)[rise - 1] - 20u
      let high_edge = v(inps)[rise] + 20u
      set start = "$&low_edge"
      set stop  = "$&high_edge"
      set step  = 10u
    end
    if $pass eq 3
      let below = v(INP)[rise - 1] - v(INN)[rise - 1]
      let above = v(INP)[rise] - v(INN)[rise]
      let share = (half - v(OUT)[rise - 1]) / (v(OUT)[rise] - v(OUT)[rise - 1])
      let trip  = below + share * (above - below)
      echo "trip_$label = $&trip"
    end
  end
  let index = index + 1
end
.endc
.end
