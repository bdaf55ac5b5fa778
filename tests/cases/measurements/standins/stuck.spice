* --------------------------------------------------------------------------
* stuck.spice    comparator whose output never leaves VSS
* --------------------------------------------------------------------------

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k
bout     OUT      VSS      v = 0

* probe nodes, outa at 0.5 V and g78 at 0.2 V
vouta    outa     VSS      0.5
vg78     g78      VSS      0.2
.ends
