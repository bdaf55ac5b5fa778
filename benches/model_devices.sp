* --------------------------------------------------------------------------
* model_devices.sp    mirror devices as diodes, for their gm
* --------------------------------------------------------------------------
* The x2 mirror devices (M5, M6 and M7, M8 of the preamp), each alone as
* a diode on a swept current, at each temperature of the grid.

vdd   VDD   0     {vdd}
inmos VDD   dn    dc 12u
ipmos dp    0     dc 12u
xmn   dn    dn    0     0     sg13_lv_nmos w=8u l=1u ng=2
xmp   dp    dp    VDD   VDD   sg13_lv_pmos w=8u l=1u ng=2

.control
set num_threads = 1
set temps = ( -40 27 105 )
set names = ( tm40 t27 t105 )

foreach index 1 2 3
  reset
  option temp = $temps[$index]
  destroy all
  save v(dn)
  dc inmos 2u 40u 0.5u
  wrdata model_nmos_{$names[$index]}.txt v(dn)
  destroy all
  save v(dp)
  dc ipmos 2u 40u 0.5u
  wrdata model_pmos_{$names[$index]}.txt v(dp)
end
.endc
.end
