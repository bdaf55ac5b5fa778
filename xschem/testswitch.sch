v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* testswitch.sch    series input switches and well short to REF
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {testswitch    series input switches and well short to REF} -300 -720 0 0 0.5 0.5 {}

T {series gates, open in test mode} 400 -620 0 0 0.3 0.3 {layer=4}
T {wells to REF in test mode} 400 -20 0 0 0.3 0.3 {layer=4}
T {0.25 um long and narrow for a light
input, 22 kOhm at 0.55 V at ss, 1.0 V
and -40 C and 3 kOhm at typ. The PMOS
carries mid-range and is the wider.} 1400 -460 0 0 0.25 0.25 {layer=8}
T {carry only well leakage,
so small} 1400 160 0 0 0.25 0.25 {layer=8}

N -300 -500 80 -500 {}
N -300 500 80 500 {}
C {devices/iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 500 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -400 0 1 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -340 0 1 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -280 0 1 {name=p5 lab=WP}
C {devices/iopin.sym} -300 -220 0 1 {name=p6 lab=WN}
C {devices/iopin.sym} -300 200 0 1 {name=p7 lab=REF}
C {devices/ipin.sym} -300 0 0 0 {name=p8 lab=TEST}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIP w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -500 20 -130 {}
N 20 -100 80 -100 {}
N 80 -100 80 -500 {}
N 20 500 20 130 {}
N 20 100 80 100 {}
N 80 100 80 500 {}
N -300 0 -60 0 {}
N -60 -100 -60 100 {}
N -60 -100 -20 -100 {}
N -60 100 -20 100 {}
N 20 -70 20 70 {}
N 20 0 120 0 {}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=TESTb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MSPN w=1u l=0.25u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 2 0 {name=MSPP w=4u l=0.25u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -430 420 -480 {}
N 700 -430 700 -480 {}
N 420 -480 700 -480 {}
N 420 -370 420 -320 {}
N 700 -370 700 -320 {}
N 420 -320 700 -320 {}
N 560 -480 560 -520 {}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l2 sig_type=std_logic lab=INP}
N 560 -320 560 -280 {}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l3 sig_type=std_logic lab=WP}
N 380 -400 340 -400 {}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l4 sig_type=std_logic lab=TESTb}
N 420 -400 470 -400 {}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 740 -400 780 -400 {}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l6 sig_type=std_logic lab=TEST}
N 700 -400 650 -400 {}
C {devices/lab_pin.sym} 650 -400 0 0 {name=l7 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MSNN w=1u l=0.25u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 2 0 {name=MSNP w=4u l=0.25u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -430 1020 -480 {}
N 1300 -430 1300 -480 {}
N 1020 -480 1300 -480 {}
N 1020 -370 1020 -320 {}
N 1300 -370 1300 -320 {}
N 1020 -320 1300 -320 {}
N 1160 -480 1160 -520 {}
C {devices/lab_pin.sym} 1160 -520 0 1 {name=l8 sig_type=std_logic lab=INN}
N 1160 -320 1160 -280 {}
C {devices/lab_pin.sym} 1160 -280 0 1 {name=l9 sig_type=std_logic lab=WN}
N 980 -400 940 -400 {}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l10 sig_type=std_logic lab=TESTb}
N 1020 -400 1070 -400 {}
C {devices/lab_pin.sym} 1070 -400 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1340 -400 1380 -400 {}
C {devices/lab_pin.sym} 1380 -400 0 1 {name=l12 sig_type=std_logic lab=TEST}
N 1300 -400 1250 -400 {}
C {devices/lab_pin.sym} 1250 -400 0 0 {name=l13 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MRPN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 2 0 {name=MRPP w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 420 170 420 120 {}
N 700 170 700 120 {}
N 420 120 700 120 {}
N 420 230 420 280 {}
N 700 230 700 280 {}
N 420 280 700 280 {}
N 560 120 560 80 {}
C {devices/lab_pin.sym} 560 80 0 1 {name=l14 sig_type=std_logic lab=WP}
N 560 280 560 320 {}
C {devices/lab_pin.sym} 560 320 0 1 {name=l15 sig_type=std_logic lab=REF}
N 380 200 340 200 {}
C {devices/lab_pin.sym} 340 200 0 0 {name=l16 sig_type=std_logic lab=TEST}
N 420 200 470 200 {}
C {devices/lab_pin.sym} 470 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 740 200 780 200 {}
C {devices/lab_pin.sym} 780 200 0 1 {name=l18 sig_type=std_logic lab=TESTb}
N 700 200 650 200 {}
C {devices/lab_pin.sym} 650 200 0 0 {name=l19 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MRNN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 200 2 0 {name=MRNP w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 170 1020 120 {}
N 1300 170 1300 120 {}
N 1020 120 1300 120 {}
N 1020 230 1020 280 {}
N 1300 230 1300 280 {}
N 1020 280 1300 280 {}
N 1160 120 1160 80 {}
C {devices/lab_pin.sym} 1160 80 0 1 {name=l20 sig_type=std_logic lab=WN}
N 1160 280 1160 320 {}
C {devices/lab_pin.sym} 1160 320 0 1 {name=l21 sig_type=std_logic lab=REF}
N 980 200 940 200 {}
C {devices/lab_pin.sym} 940 200 0 0 {name=l22 sig_type=std_logic lab=TEST}
N 1020 200 1070 200 {}
C {devices/lab_pin.sym} 1070 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1340 200 1380 200 {}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l24 sig_type=std_logic lab=TESTb}
N 1300 200 1250 200 {}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l25 sig_type=std_logic lab=VDD}

