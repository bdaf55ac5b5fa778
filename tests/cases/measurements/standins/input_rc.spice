* --------------------------------------------------------------------------
* input_rc.spice    ideal comparator with 200 fF on each input
* --------------------------------------------------------------------------
* OUT is high when INP is above INN + 3 mV, with no delay of its own. Each
* input carries 200 fF to VSS and draws no other current.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
cinp     INP      VSS      200f
cinn     INN      VSS      200f
bout     OUT      VSS      v = v(VDD, VSS) * 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))
.ends
