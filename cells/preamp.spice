* --------------------------------------------------------------------------
* preamp.spice    bulk-driven PMOS preamplifier
* --------------------------------------------------------------------------
.subckt preamp VDD VSS INP INN vg g1 g2 pbias pcasc outa g78

* cascoded tail, 12 uA
XMT1  tail  pbias VDD   VDD   sg13_lv_pmos w=24u  l=2u   ng=6  ; 6x the reference diode
XMT2  vs    pcasc tail  VDD   sg13_lv_pmos w=24u  l=0.5u ng=6

* input pair, each well driven by its input
XM1   d1    g1    vs    INP   sg13_lv_pmos w=80u  l=1u   ng=8  ; weak inversion for gmb, 80 um2 for offset
XM2   d2    g2    vs    INN   sg13_lv_pmos w=80u  l=1u   ng=8

* trim at the gates, where gm/gmb holds over temperature
XRG1  g1    vg    VSS         rppd w=1u   l=24u  b=0           ; 7 kOhm, 1 uA of DAC current each side
XRG2  g2    vg    VSS         rppd w=1u   l=24u  b=0

* NMOS loads and x2 mirrors
XM3   d1    d1    VSS   VSS   sg13_lv_nmos w=4u   l=1u   ng=1  ; moderate inversion, small for the d1 pole
XM4   d2    d2    VSS   VSS   sg13_lv_nmos w=4u   l=1u   ng=1
XM5   outa  d1    VSS   VSS   sg13_lv_nmos w=8u   l=1u   ng=2
XM6   g78   d2    VSS   VSS   sg13_lv_nmos w=8u   l=1u   ng=2

* PMOS mirror into outa
XM7   g78   g78   VDD   VDD   sg13_lv_pmos w=8u   l=1u   ng=2  ; stage 2 copies this density, short for low gate load
XM8   outa  g78   VDD   VDD   sg13_lv_pmos w=8u   l=1u   ng=2

* outa clamp to the mirror gate
XMK1  outa  outa  g78   VSS   sg13_lv_nmos w=8u   l=0.5u ng=1  ; returns M8's excess into M6, so IDD stays flat
XMK2  g78   g78   outa  VSS   sg13_lv_nmos w=8u   l=0.5u ng=1  ; NMOS clamps at 0.28 V, PMOS diodes at 0.4 V
.ends
