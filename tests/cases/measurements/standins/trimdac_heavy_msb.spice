* --------------------------------------------------------------------------
* trimdac_heavy_msb.spice    trim DAC with a bit 5 of 32.5 units
* --------------------------------------------------------------------------
* As trimdac_binary.spice, but bit 5 drives 32.5 units of 30 nA. The full
* scale is 1.905 uA, the mean step 1.905 uA / 63, and the step from code 31
* to code 32 is 1.5 units, which is 0.48819 of the mean step too large.

.subckt trimdac VDD VSS pbias pcasc T0 T1 T2 T3 T4 T5 TEST g1 g2
bcode    code     VSS      v = u(v(T0, VSS) - 0.5 * v(VDD, VSS))
+                            + 2 * u(v(T1, VSS) - 0.5 * v(VDD, VSS))
+                            + 4 * u(v(T2, VSS) - 0.5 * v(VDD, VSS))
+                            + 8 * u(v(T3, VSS) - 0.5 * v(VDD, VSS))
+                            + 16 * u(v(T4, VSS) - 0.5 * v(VDD, VSS))
+                            + 32.5 * u(v(T5, VSS) - 0.5 * v(VDD, VSS))
bg1      VDD      g1       i = 30n * v(code, VSS)
bg2      VDD      g2       i = 30n * (63.5 - v(code, VSS))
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
