* --------------------------------------------------------------------------
* trimdac_binary.spice    ideal binary trim DAC, 30 nA unit
* --------------------------------------------------------------------------
* Each set bit drives 2^k units of 30 nA into g1 and each clear bit into g2,
* so the full scale is 1.89 uA in 63 equal steps. The bias cell holds its
* outputs at fixed levels and the gate resistors are plain 7 kOhm.

.subckt trimdac VDD VSS pbias pcasc T0 T1 T2 T3 T4 T5 TEST g1 g2
bcode    code     VSS      v = u(v(T0, VSS) - 0.5 * v(VDD, VSS))
+                            + 2 * u(v(T1, VSS) - 0.5 * v(VDD, VSS))
+                            + 4 * u(v(T2, VSS) - 0.5 * v(VDD, VSS))
+                            + 8 * u(v(T3, VSS) - 0.5 * v(VDD, VSS))
+                            + 16 * u(v(T4, VSS) - 0.5 * v(VDD, VSS))
+                            + 32 * u(v(T5, VSS) - 0.5 * v(VDD, VSS))
bg1      VDD      g1       i = 30n * v(code, VSS)
bg2      VDD      g2       i = 30n * (63 - v(code, VSS))
.ends

.subckt bias VDD VSS IBIAS en enb pbias pcasc nbias vg
rbias    IBIAS    VSS      100k
vpbias   VDD      pbias    0.5
vpcasc   VDD      pcasc    0.7
vnbias   nbias    VSS      0.5
vvg      vg       VSS      0.13
.ends

.subckt rppd a b body w=1u l=24u b=0
r        a        b        7k
.ends
