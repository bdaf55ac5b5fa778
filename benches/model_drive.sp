* --------------------------------------------------------------------------
* model_drive.sp    stage 2 and buffer driven from outa
* --------------------------------------------------------------------------
* outa steps between 0.25 V below and 0.25 V above g78, inside both clamps,
* with the input at the trip. Each level is held for 40 ns.

eout  xo    0     g78 0 1
vdel  outa  xo    pwl(0 -0.25 20n -0.25 20.1n 0.25 60n 0.25 60.1n -0.25)

.control
set num_threads = 1
save v(out2) v(OUT) v(outa) v(g78) v(xdut.xbuffer.x)
tran 0.05n 100n
wrdata model_drive.txt v(out2) v(OUT) v(outa)-v(g78) v(xdut.xbuffer.x)
.endc
.end
