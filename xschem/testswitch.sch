v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* testswitch.sch    input short to REF for trim
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {testswitch    input short to REF for trim} -300 -420 0 0 0.5 0.5 {}

T {transmission gates} 420 -160 0 0 0.3 0.3 {layer=4}
T {about 2 kOhm on, so 0.2 mV at
100 nA through 1 MOhm} 600 110 0 0 0.25 0.25 {layer=8}

N -300 -300 80 -300 {}
N -300 300 80 300 {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1520 -220 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 1520 -80 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 200 0 1 {name=p5 lab=REF}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=TEST}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIP w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -300 20 -130 {}
N 20 -100 80 -100 {}
N 80 -100 80 -300 {}
N 20 300 20 130 {}
N 20 100 80 100 {}
N 80 100 80 300 {}
N -300 0 -60 0 {}
N -60 -100 -60 100 {}
N -60 -100 -20 -100 {}
N -60 100 -20 100 {}
N 20 -70 20 70 {}
N 20 0 120 0 {}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=TESTb}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MPN w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 2 0 {name=MPP w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -30 440 -80 {}
N 720 -30 720 -80 {}
N 440 -80 720 -80 {}
N 580 -80 580 -220 {}
N 580 -220 1520 -220 {}
N 440 30 440 80 {}
N 720 30 720 80 {}
N 440 80 720 80 {}
N 580 80 580 200 {}
N 400 0 360 0 {}
N 440 0 490 0 {}
N 760 0 800 0 {}
N 720 0 670 0 {}
C {devices/lab_pin.sym} 360 0 0 0 {name=l2 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 490 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l4 sig_type=std_logic lab=TESTb}
C {devices/lab_pin.sym} 670 0 0 0 {name=l5 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MNN w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 2 0 {name=MNP w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 -30 1040 -80 {}
N 1320 -30 1320 -80 {}
N 1040 -80 1520 -80 {}
N 1040 30 1040 80 {}
N 1320 30 1320 80 {}
N 1040 80 1320 80 {}
N 1180 80 1180 200 {}
N 1000 0 960 0 {}
N 1040 0 1090 0 {}
N 1360 0 1400 0 {}
N 1320 0 1270 0 {}
C {devices/lab_pin.sym} 960 0 0 0 {name=l6 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l8 sig_type=std_logic lab=TESTb}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l9 sig_type=std_logic lab=VDD}

N 320 200 1180 200 {}
C {devices/lab_pin.sym} 320 200 0 0 {name=l10 sig_type=std_logic lab=REF}
