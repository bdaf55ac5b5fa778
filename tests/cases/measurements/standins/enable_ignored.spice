* --------------------------------------------------------------------------
* enable_ignored.spice    ideal comparator, +3 mV, that ignores EN
* --------------------------------------------------------------------------

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = v(VDD, VSS) * 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))
.ends
