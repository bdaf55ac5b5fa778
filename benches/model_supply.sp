* --------------------------------------------------------------------------
* model_supply.sp    outa after a 50 mV supply edge at the trip
* --------------------------------------------------------------------------
* The edge takes 0.5 ns, as the edges of the ripple bench do.

.control
set num_threads = 1
alterparam edge = 0.05
reset
save v(outa) v(g78)
tran 0.1n 220n
wrdata model_supply.txt v(outa)-v(g78)
.endc
.end
