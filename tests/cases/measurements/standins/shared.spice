* --------------------------------------------------------------------------
* shared.spice    ideal load cell for the stand-ins
* --------------------------------------------------------------------------

* load cell, no input current
.subckt sg13g2_inv_1 Y A VDD VSS
bnot     Y        VSS      v = v(VDD, VSS) - v(A, VSS)
rout     Y        VSS      1meg
.ends
