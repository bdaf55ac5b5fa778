* standby.sp    supply current with EN low and the reference sink on

.include spice/riobulkcomp.spice
.include spice/wireloads.spice
.param vdd = 1.2
.csparam vdd = {vdd}

* ---------------------------------------------------------------------------
* Supplies, reference and load
* ---------------------------------------------------------------------------
* The reference sink stays on, as on a chip whose bias generator is shared.
* The load inverter has a supply of its own, so the macro's current is read
* alone.
vdd   VDD   0     {vdd}
vload VLOAD 0     {vdd}
vss   VSS   0     0
ibias IBIAS VSS   2u
cib   IBIAS VSS   1p
xload nc    OUT   VLOAD VSS sg13g2_inv_1

* ---------------------------------------------------------------------------
* Inputs through 10 kOhm, EN low
* ---------------------------------------------------------------------------
vinp  inps  0     0.55
vinn  inns  0     0.55
vref  refs  0     0.55
rinp  inps  INP   10k
rinn  inns  INN   10k
rref  refs  REF   10k
ven   EN    0     0

* mid-scale code, test low
vtest TEST  0     0
vt0   TRIM0 0     0
vt1   TRIM1 0     0
vt2   TRIM2 0     0
vt3   TRIM3 0     0
vt4   TRIM4 0     0
vt5   TRIM5 0     {vdd}

xdut  VDD VSS INP INN REF IBIAS TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT 0 0 EN riobulkcomp_core

.control
set num_threads = 1

* ---------------------------------------------------------------------------
* Both inputs over 0.3 to 0.8 V
* ---------------------------------------------------------------------------
* Every node sits at a rail or floats between off devices, so the DC
* solution is the state that a long transient would reach.
save OUT IBIAS vdd#branch
dc vinp 0.3 0.8 50m vinn 0.3 0.8 250m
let idd = -1e9 * vdd#branch
let idd_na  = vecmax(idd)
let low_na  = vecmin(idd)
let pin_mv  = 1000 * vecmin(v(IBIAS))
let out_v   = vecmax(v(OUT))
let points  = length(idd)
echo "points = $&points"
echo "idd_low_na = $&low_na"
echo "pin_mv = $&pin_mv"
echo "out_v = $&out_v"
echo "idd_na = $&idd_na"
.endc
.end
