* --------------------------------------------------------------------------
* inverted.spice    ideal comparator with the output inverted
* --------------------------------------------------------------------------
* OUT is low when INP is above INN + 3 mV, which is the wrong sense, and
* follows the decision after 25 ns.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k

* decision
bdecide  decision VSS      v = 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))

* delay
tdelay   decision VSS      late     VSS      z0=50 td=25n
rdelay   late     VSS      50
bout     OUT      VSS      v = v(VDD, VSS) * (1 - v(late, VSS))

* probe nodes, outa at 0.5 V and g78 at 0.2 V
vouta    outa     VSS      0.5
vg78     g78      VSS      0.2
.ends
