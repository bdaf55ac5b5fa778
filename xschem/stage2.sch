v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* stage2.sch    PMOS common-source second stage
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {stage2    PMOS common-source second stage} -240 -420 0 0 0.5 0.5 {}

T {copies the current of M9
at outa = g78, so the trip
sits at the mirror balance} -220 -60 0 0 0.25 0.25 {layer=8}
T {about 3 uA at the
density of M7} 580 -215 0 0 0.25 0.25 {layer=8}
T {load mirror, long so that
the VDS step to the trip
moves little current} 580 185 0 0 0.25 0.25 {layer=8}

N -240 -300 550 -300 {}
N -240 300 550 300 {}
C {devices/iopin.sym} -240 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -240 -100 0 0 {name=p3 lab=outa}
C {devices/ipin.sym} -240 -200 0 0 {name=p4 lab=g78}
C {devices/opin.sym} 660 0 0 0 {name=p5 lab=out2}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M9R w=1.85u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=M9 w=1.85u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -300 220 -230 {}
N 460 -300 460 -230 {}
N 220 -200 310 -200 {}
N 310 -200 310 -300 {}
N 460 -200 550 -200 {}
N 550 -200 550 -300 {}
N -240 -200 180 -200 {}
N -240 -100 400 -100 {}
N 400 -100 400 -200 {}
N 400 -200 420 -200 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 1 {name=M10R w=4u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=M10 w=4u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 220 230 220 300 {}
N 460 230 460 300 {}
N 220 200 130 200 {}
N 130 200 130 300 {}
N 460 200 550 200 {}
N 550 200 550 300 {}
N 220 140 300 140 {}
N 300 140 300 200 {}
N 260 200 420 200 {}

N 220 -170 220 170 {}
N 460 -170 460 170 {}
N 460 0 660 0 {}
C {devices/lab_wire.sym} 220 60 0 0 {name=l1 sig_type=std_logic lab=nrep}
