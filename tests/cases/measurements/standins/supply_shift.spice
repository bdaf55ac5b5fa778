* --------------------------------------------------------------------------
* supply_shift.spice    ideal comparator whose trip follows the supply
* --------------------------------------------------------------------------
* OUT is high when INP is above INN + 3 mV + 15 mV/V x (VDD - 1.2 V), with
* no delay. The 100 mV ripple therefore moves the trip by 0.75 mV either
* side, so 1 mV of overdrive holds OUT and 0.5 mV does not.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = v(VDD, VSS) * 0.5 * (1 + tanh((v(INP, INN) - 3m - 15m * (v(VDD, VSS) - 1.2)) / 20u))
.ends
