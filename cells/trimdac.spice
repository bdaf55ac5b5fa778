* --------------------------------------------------------------------------
* trimdac.spice    6-bit binary trim current DAC
* --------------------------------------------------------------------------
.subckt trimdac VDD VSS pbias pcasc T0 T1 T2 T3 T4 T5 TEST g1 g2

* switch phases
XI0N  T0b   T0    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P  T0b   T0    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N  T1b   T1    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P  T1b   T1    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N  T2b   T2    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P  T2b   T2    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N  T3b   T3    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P  T3b   T3    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XI4N  T4b   T4    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P  T4b   T4    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XI5N  T5b   T5    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P  T5b   T5    VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1
XITN  TESTb TEST  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XITP  TESTb TEST  VDD   VDD   sg13_lv_pmos w=0.6u l=0.13u ng=1

* unit sources, 1/80 of the reference diode in W/L
XU0   u0    pbias VDD   VDD   sg13_lv_pmos w=0.5u  l=20u  ng=1  ; 32 nA unit at typ (long-channel threshold is lower), 10 um2 for 1.4 % sigma
XU1   u1    pbias VDD   VDD   sg13_lv_pmos w=1u    l=20u  ng=2
XU2   u2    pbias VDD   VDD   sg13_lv_pmos w=2u    l=20u  ng=4
XU3   u3    pbias VDD   VDD   sg13_lv_pmos w=4u    l=20u  ng=8
XU4   u4    pbias VDD   VDD   sg13_lv_pmos w=8u    l=20u  ng=16
XU5   u5    pbias VDD   VDD   sg13_lv_pmos w=16u   l=20u  ng=32
XUH   uh    pbias VDD   VDD   sg13_lv_pmos w=0.5u  l=20u  ng=1  ; one unit into g2 shifts by half an LSB, which is two units

* cascodes
XK0   c0    pcasc u0    VDD   sg13_lv_pmos w=0.5u  l=1u   ng=1
XK1   c1    pcasc u1    VDD   sg13_lv_pmos w=1u    l=1u   ng=2
XK2   c2    pcasc u2    VDD   sg13_lv_pmos w=2u    l=1u   ng=4
XK3   c3    pcasc u3    VDD   sg13_lv_pmos w=4u    l=1u   ng=8
XK4   c4    pcasc u4    VDD   sg13_lv_pmos w=8u    l=1u   ng=16
XK5   c5    pcasc u5    VDD   sg13_lv_pmos w=16u   l=1u   ng=32
XKH   ch    pcasc uh    VDD   sg13_lv_pmos w=0.5u  l=1u   ng=1

* steering, set bit to g1
XS0A  g2    T0    c0    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS0B  g1    T0b   c0    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS1A  g2    T1    c1    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS1B  g1    T1b   c1    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS2A  g2    T2    c2    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS2B  g1    T2b   c2    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS3A  g2    T3    c3    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS3B  g1    T3b   c3    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XS4A  g2    T4    c4    VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
XS4B  g1    T4b   c4    VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
XS5A  g2    T5    c5    VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
XS5B  g1    T5b   c5    VDD   sg13_lv_pmos w=1u    l=0.13u ng=1
XSH   g2    TESTb ch    VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; centres the search residual
.ends
