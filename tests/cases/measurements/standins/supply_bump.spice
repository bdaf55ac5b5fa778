* --------------------------------------------------------------------------
* supply_bump.spice    ideal comparator, +3 mV, 60 uA peak at the trip
* --------------------------------------------------------------------------
* OUT is high when INP is above INN + 3 mV, over 0.5 mV of tanh. The supply
* draws 50 uA plus a 10 uA Gaussian bump, 1 mV wide, centred on the trip.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = v(VDD, VSS) * 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))
bsupply  VDD      VSS      i = 50u + 10u * exp(-(v(INP, INN) - 3m) * (v(INP, INN) - 3m) / 1e-6)
.ends
