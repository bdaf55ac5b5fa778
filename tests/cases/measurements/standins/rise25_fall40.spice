* --------------------------------------------------------------------------
* rise25_fall40.spice    ideal comparator, +3 mV, 25 ns up, 40 ns down
* --------------------------------------------------------------------------
* OUT is high when INP is above INN + 3 mV. The decision passes through two
* matched lossless lines, and OUT follows the earlier line on a rising edge and
* the later line on a falling edge. The inputs draw no current.

.subckt riobulkcomp_core VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT HYST0 HYST1 EN
rbias    IBIAS    VSS      100k

* decision
bdecide  decision VSS      v = 0.5 * (1 + tanh((v(INP, INN) - 3m) / 0.5m))

* delays
tshort   decision VSS      short    VSS      z0=50 td=25n
rshort   short    VSS      50
tlong    decision VSS      long     VSS      z0=50 td=40n
rlong    long     VSS      50
bout     OUT      VSS      v = v(VDD, VSS) * max(v(short, VSS), v(long, VSS))

* probe nodes, outa at 0.5 V and g78 at 0.2 V
vouta    outa     VSS      0.5
vg78     g78      VSS      0.2
.ends
