* --------------------------------------------------------------------------
* model_drive.sp    stage 2 and buffer driven from outa
* --------------------------------------------------------------------------
* outa steps between 0.25 V below and 0.25 V above g78, inside both clamps,
* with the input at the trip.

eout  xo    0     g78 0 1
vdel  outa  xo    pwl(0 -0.25 100n -0.25 100.1n 0.25 200n 0.25 200.1n -0.25)

.control
set num_threads = 1
save v(out2) v(OUT) v(outa) v(g78)
tran 0.05n 300n
wrdata model_drive.txt v(out2) v(OUT) v(outa)-v(g78)
.endc
.end
