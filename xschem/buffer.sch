v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* buffer.sch    output inverter
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {buffer    output inverter} 0 -240 0 0 0.5 0.5 {}

N 0 -140 320 -140 {}
N 0 140 320 140 {}
C {devices/iopin.sym} 0 -140 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 140 0 1 {name=p2 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MBP w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MBN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -140 220 -90 {}
N 220 90 220 140 {}
N 220 -60 300 -60 {}
N 300 -60 300 -140 {}
N 220 60 300 60 {}
N 300 60 300 140 {}

C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=out2}
N 0 0 140 0 {}
N 140 -60 140 60 {}
N 140 -60 180 -60 {}
N 140 60 180 60 {}

C {devices/opin.sym} 400 0 0 0 {name=p4 lab=OUT}
N 220 -30 220 30 {}
N 220 0 400 0 {}
