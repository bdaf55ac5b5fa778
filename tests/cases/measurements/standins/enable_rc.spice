* --------------------------------------------------------------------------
* enable_rc.spice    ideal comparator, +3 mV, released 0.693 us after EN
* --------------------------------------------------------------------------
* OUT is high when INP is above INN + 3 mV and EN, through 1 MOhm into 1 pF,
* has passed mid-rail, which takes ln 2 us after an EN step.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k

* enable delay
ren      EN       enrc     1meg
cen      enrc     VSS      1p

* decision
bdecide  decision VSS      v = 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))
brelease release  VSS      v = 0.5 * (1 + tanh((v(enrc, VSS) - 0.5 * v(VDD, VSS)) / 1m))
bout     OUT      VSS      v = v(VDD, VSS) * v(decision, VSS) * v(release, VSS)
.ends
