* --------------------------------------------------------------------------
* stage2.spice    PMOS common-source second stage
* --------------------------------------------------------------------------
.subckt stage2 VDD VSS outa g78 out2

* gain device and its replica
XM9   out2  outa  VDD   VDD   sg13_lv_pmos w=1.85u l=1u ng=1  ; about 3 uA at M7's density
XM9R  nrep  g78   VDD   VDD   sg13_lv_pmos w=1.85u l=1u ng=1  ; copies M9's current at outa = g78, so the trip sits at the mirror balance

* load mirror
XM10R nrep  nrep  VSS   VSS   sg13_lv_nmos w=4u   l=4u  ng=1  ; long, so the VDS step to the trip moves little current
XM10  out2  nrep  VSS   VSS   sg13_lv_nmos w=4u   l=4u  ng=1
.ends
