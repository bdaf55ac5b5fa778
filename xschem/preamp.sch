v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* preamp.sch    bulk-driven PMOS preamplifier
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {preamp    bulk-driven PMOS preamplifier} -400 -580 0 0 0.5 0.5 {}

T {cascoded tail, 12 uA} 260 -440 0 0 0.3 0.3 {layer=4}
T {input pair, each well driven by its input} -330 -240 0 0 0.3 0.3 {layer=4}
T {NMOS loads and x2 mirrors} -80 490 0 0 0.3 0.3 {layer=4}
T {PMOS mirror into outa} 740 -440 0 0 0.3 0.3 {layer=4}
T {outa clamp to the mirror gate} 750 -180 0 0 0.3 0.3 {layer=4}

T {6x the reference diode} 320 -395 0 0 0.25 0.25 {layer=8}
T {W/L of 80 as the vg replica,
12.8 um2 for a light input} -330 -115 0 0 0.25 0.25 {layer=8}
T {6.2 kOhm each at typ, 1 uA of
DAC current per side} 30 20 0 0 0.25 0.25 {layer=8}
T {moderate inversion, small
for the d1 pole} -330 250 0 0 0.25 0.25 {layer=8}
T {1 um long,
short for low gate load on g78} 1070 -400 0 0 0.25 0.25 {layer=8}
T {returns the excess of M8
into M6, so IDD stays flat} 990 -100 0 0 0.25 0.25 {layer=8}
T {NMOS clamps at 0.28 V,
below the PMOS diodes at 0.4 V} 990 60 0 0 0.25 0.25 {layer=8}

N -400 -460 960 -460 {}
N -400 460 700 460 {}
C {devices/iopin.sym} -400 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 460 0 1 {name=p2 lab=VSS}

C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=vg}
C {devices/iopin.sym} -400 60 0 1 {name=p6 lab=g1}
C {devices/iopin.sym} -400 100 0 1 {name=p7 lab=g2}
C {devices/ipin.sym} -400 -380 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=pcasc}
C {devices/opin.sym} 1140 180 0 0 {name=p10 lab=outa}
C {devices/opin.sym} 1140 240 0 0 {name=p11 lab=g78}

C {sg13g2_pr/sg13_lv_pmos.sym} 180 -380 0 0 {name=MT1 w=24u l=2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -280 0 0 {name=MT2 w=24u l=0.5u ng=6 model=sg13_lv_pmos spiceprefix=X}
N 200 -460 200 -410 {}
N -400 -380 160 -380 {}
N 200 -350 200 -310 {}
N -400 -280 160 -280 {}
N 200 -380 260 -380 {}
N 200 -280 260 -280 {}
C {devices/lab_pin.sym} 260 -380 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 200 -320 0 0 {name=l3 sig_type=std_logic lab=tail}

N 200 -250 200 -200 {}
N -20 -200 480 -200 {}
N -20 -200 -20 -170 {}
N 480 -200 480 -170 {}
C {devices/lab_wire.sym} 100 -200 0 0 {name=l4 sig_type=std_logic lab=vs}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 1 {name=M1 w=32u l=0.4u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -140 0 0 {name=M2 w=32u l=0.4u ng=8 model=sg13_lv_pmos spiceprefix=X}
N -400 -140 -20 -140 {}
N 480 -140 540 -140 {}
C {devices/lab_pin.sym} 540 -140 0 1 {name=l5 sig_type=std_logic lab=INN}

C {sg13g2_pr/rppd.sym} 120 -80 0 0 {name=RG1 w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 value=6.2k}
C {sg13g2_pr/rppd.sym} 280 -80 0 0 {name=RG2 w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 value=6.2k}
N 20 -140 120 -140 {}
N 120 -140 120 -110 {}
N 440 -140 280 -140 {}
N 280 -140 280 -110 {}
N 120 -50 120 -20 {}
N 120 -20 280 -20 {}
N 280 -50 280 -20 {}
C {devices/lab_wire.sym} 80 -140 0 0 {name=l6 sig_type=std_logic lab=g1}
C {devices/lab_wire.sym} 420 -140 0 0 {name=l7 sig_type=std_logic lab=g2}
C {devices/lab_wire.sym} 220 -20 0 0 {name=l8 sig_type=std_logic lab=vg}

N -20 -110 -20 350 {}
N 480 -110 480 350 {}
C {devices/lab_wire.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=d2}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 1 {name=M3 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M5 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
N -20 300 60 300 {}
N 60 300 60 380 {}
N 20 380 180 380 {}
N 220 350 220 300 {}
C {devices/lab_pin.sym} 220 300 0 1 {name=l11 sig_type=std_logic lab=outa}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 1 {name=M4 w=4u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 380 0 0 {name=M6 w=8u l=1u ng=2 model=sg13_lv_nmos spiceprefix=X}
N 480 300 560 300 {}
N 560 300 560 380 {}
N 520 380 660 380 {}

N -20 410 -20 460 {}
N 220 410 220 460 {}
N 480 410 480 460 {}
N 700 410 700 460 {}
N -20 380 -80 380 {}
N 220 380 280 380 {}
N 480 380 420 380 {}
N 700 380 760 380 {}
C {devices/lab_pin.sym} -80 380 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 380 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 380 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 380 0 1 {name=l15 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 720 -380 0 1 {name=M7 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -380 0 0 {name=M8 w=8u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
N 700 -460 700 -410 {}
N 960 -460 960 -410 {}
N 740 -380 920 -380 {}
N 700 -320 780 -320 {}
N 780 -320 780 -380 {}
N 700 -380 640 -380 {}
N 960 -380 1020 -380 {}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 700 -350 700 350 {}
N 960 -350 960 180 {}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l18 sig_type=std_logic lab=g78}
C {devices/lab_wire.sym} 960 -200 0 0 {name=l19 sig_type=std_logic lab=outa}

C {sg13g2_pr/sg13_lv_nmos.sym} 820 -60 0 0 {name=MK1 w=8u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MK2 w=8u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -90 840 -120 {}
N 780 -120 960 -120 {}
N 780 -120 780 -60 {}
N 780 -60 800 -60 {}
N 840 -30 840 20 {}
N 700 20 840 20 {}
N 840 70 840 20 {}
N 800 100 780 100 {}
N 780 100 780 20 {}
N 840 130 840 180 {}
N 840 180 960 180 {}
N 840 -60 890 -60 {}
N 840 100 890 100 {}
C {devices/lab_pin.sym} 890 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 890 100 0 1 {name=l21 sig_type=std_logic lab=VSS}

N 960 180 1140 180 {}
N 700 240 1140 240 {}
