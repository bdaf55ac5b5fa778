v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bias.sch    bias mirror and pair gate bias
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias    bias mirror and pair gate bias} -300 -540 0 0 0.5 0.5 {}

T {reference diode and pin filter} -280 450 0 0 0.3 0.3 {layer=4}
T {low-voltage cascode bias} 140 450 0 0 0.3 0.3 {layer=4}
T {nbias for stage 2} 620 450 0 0 0.3 0.3 {layer=4}
T {pair gate bias, vg = VGS(M3) + IR*R - VSG(M1)} 860 450 0 0 0.3 0.3 {layer=4}
T {decoupling} 1500 450 0 0 0.3 0.3 {layer=4}
T {power-down switches} 140 500 0 0 0.3 0.3 {layer=4}
T {pin held at VSS, so the
bench sink draws from VSS,
3 to 6 mV below it} -20 820 0 0 0.25 0.25 {layer=8}
T {opens the diode path, both
halves because pbias sits at
0.45 V at ss 1.0 V -40 C,
under 25 mV in series} 280 820 0 0 0.25 0.25 {layer=8}
T {gates to their off rails,
0.5 um long to keep their
leakage out of the mirrors} 760 820 0 0 0.25 0.25 {layer=8}

T {MB1 runs 2 uA in moderate
inversion, the unit of
every copy} -280 -60 0 0 0.25 0.25 {layer=8}
T {RB of 100 kOhm keeps the
1 pF pin off pbias, at a
0.2 V drop} -280 20 0 0 0.25 0.25 {layer=8}
T {0.5 uA copy} 180 -260 0 0 0.25 0.25 {layer=8}
T {8x the density of MB1, VSG
one saturation voltage
above it} 440 -130 0 0 0.25 0.25 {layer=8}
T {1 uA copy} 680 -140 0 0 0.25 0.25 {layer=8}
T {2 uA through R1 (MR1)} 920 100 0 0 0.25 0.25 {layer=8}
T {90 kOhm, 0.18 V across} 920 40 0 0 0.25 0.25 {layer=8}
T {replica of M3 at 2 uA} 920 230 0 0 0.25 0.25 {layer=8}
T {0.5 uA through the
pair replica} 1230 -330 0 0 0.25 0.25 {layer=8}
T {replica of M1 at 0.5 uA} 1230 -70 0 0 0.25 0.25 {layer=8}
T {0.5 uA sink} 1160 190 0 0 0.25 0.25 {layer=8}
T {takes the 2 uA of DAC current
back from the gate resistors} 1380 180 0 0 0.25 0.25 {layer=8}
T {PMOS gates follow VDD} 1560 -150 0 0 0.25 0.25 {layer=8}
T {NMOS gates follow VSS} 1700 200 0 0 0.25 0.25 {layer=8}

N -300 -420 1900 -420 {}
N -300 420 1900 420 {}
C {devices/iopin.sym} -300 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 2040 -280 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} 2040 -180 0 0 {name=p5 lab=pcasc}
C {devices/opin.sym} 2040 260 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} 2040 100 0 0 {name=p7 lab=vg}
C {devices/ipin.sym} -300 560 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -300 620 0 0 {name=p9 lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 1 {name=MB1 w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -20 -200 0 0 {name=RB w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0}
N -20 -420 -20 -370 {}
N -20 -340 -85 -340 {}
N -85 -340 -85 -420 {}
N -20 -310 -20 -280 {}
N -20 -230 -60 -230 {}
C {devices/lab_pin.sym} -60 -230 0 0 {name=l20 sig_type=std_logic lab=rbtop}
N -20 -280 40 -280 {}
N 40 -280 40 -340 {}
N 20 -340 120 -340 {}
N -20 -170 -20 -120 {}
N -300 -120 -20 -120 {}
C {devices/lab_wire.sym} 90 -340 0 0 {name=l1 sig_type=std_logic lab=pbias}

C {sg13g2_pr/sg13_lv_pmos.sym} 140 -340 0 0 {name=MC1 w=1u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 340 0 1 {name=MC2 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 160 -420 160 -370 {}
N 160 -340 225 -340 {}
N 225 -340 225 -420 {}
N 160 -310 160 310 {}
N 160 370 160 420 {}
N 160 340 95 340 {}
N 95 340 95 420 {}
N 160 280 240 280 {}
N 240 280 240 340 {}
N 200 340 380 340 {}
C {devices/lab_wire.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=ncx}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -340 0 0 {name=MC3 w=0.5u l=4u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MC4 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -420 420 -370 {}
N 420 -340 485 -340 {}
N 485 -340 485 -420 {}
N 380 -340 360 -340 {}
N 360 -340 360 -280 {}
N 360 -280 420 -280 {}
N 420 -310 420 310 {}
N 420 370 420 420 {}
N 420 340 485 340 {}
N 485 340 485 420 {}
N 420 -220 620 -220 {}
C {devices/lab_wire.sym} 420 0 0 0 {name=l3 sig_type=std_logic lab=pcasc}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MN1 w=2u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -220 0 0 {name=MN2 w=2u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 340 0 0 {name=MN3 w=2u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -420 660 -370 {}
N 660 -340 725 -340 {}
N 725 -340 725 -420 {}
N 620 -340 580 -340 {}
N 660 -310 660 -250 {}
N 660 -220 710 -220 {}
N 660 -190 660 310 {}
N 660 370 660 420 {}
N 660 340 725 340 {}
N 725 340 725 420 {}
N 620 340 600 340 {}
N 600 340 600 280 {}
N 600 280 660 280 {}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 710 -220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 660 -280 0 0 {name=l6 sig_type=std_logic lab=nbx}
C {devices/lab_wire.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=nbias}

C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=MR1 w=4u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -220 0 0 {name=MR2 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=R1 w=0.5u l=170u model=rppd body=VSS spiceprefix=X b=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MR3 w=1.35u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -420 900 -370 {}
N 900 -340 965 -340 {}
N 965 -340 965 -420 {}
N 860 -340 820 -340 {}
N 900 -310 900 -250 {}
N 860 -220 820 -220 {}
N 900 -220 950 -220 {}
N 900 -190 900 -90 {}
N 900 -30 900 310 {}
N 900 370 900 420 {}
N 900 340 965 340 {}
N 965 340 965 420 {}
N 860 340 840 340 {}
N 840 340 840 280 {}
N 840 280 900 280 {}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l9 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 950 -220 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 900 -280 0 0 {name=l11 sig_type=std_logic lab=rx}
C {devices/lab_wire.sym} 900 -110 0 0 {name=l12 sig_type=std_logic lab=rtop}
C {devices/lab_wire.sym} 900 180 0 0 {name=l13 sig_type=std_logic lab=rbot}

C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -340 0 0 {name=MF1 w=1u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 0 {name=MF2 w=1u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MF3 w=6.7u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=MF4 w=1u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 340 0 0 {name=MF5 w=4u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -420 1140 -370 {}
N 1140 -340 1205 -340 {}
N 1205 -340 1205 -420 {}
N 1100 -340 1060 -340 {}
N 1140 -310 1140 -250 {}
N 1100 -220 1060 -220 {}
N 1140 -220 1190 -220 {}
N 1140 -190 1140 -90 {}
N 900 -150 1140 -150 {}
N 1140 -60 1210 -60 {}
N 1210 -60 1210 -120 {}
N 1210 -120 1140 -120 {}
N 1100 -60 1080 -60 {}
N 1080 -60 1080 0 {}
N 1080 0 1140 0 {}
N 1140 -30 1140 310 {}
N 1140 370 1140 420 {}
N 1140 340 1205 340 {}
N 1205 340 1205 420 {}
N 1100 340 1060 340 {}
N 1140 250 1360 250 {}
N 1360 250 1360 310 {}
N 1360 370 1360 420 {}
N 1360 340 1425 340 {}
N 1425 340 1425 420 {}
N 1320 340 1280 340 {}
N 1140 100 2040 100 {}
C {devices/lab_pin.sym} 1060 -340 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l15 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 1140 -280 0 0 {name=l19 sig_type=std_logic lab=fx}

C {sg13g2_pr/cap_cmim.sym} 1900 -340 2 0 {name=C1 w=10u l=10u model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -340 2 0 {name=C2 w=10u l=10u model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 340 0 0 {name=C4 w=10u l=10u model=cap_cmim spiceprefix=X}
N 1900 -420 1900 -370 {}
N 1900 -310 1900 -280 {}
N 1900 -280 2040 -280 {}
N 1500 -420 1500 -370 {}
N 1500 -310 1500 -180 {}
N 1500 -180 2040 -180 {}
N 1900 420 1900 370 {}
N 1900 310 1900 260 {}
N 1900 260 2040 260 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 80 700 0 0 {name=MPIN w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 100 640 100 670 {}
N 100 730 100 760 {}
N 100 700 140 700 {}
N 40 700 60 700 {}
C {devices/lab_pin.sym} 100 640 0 1 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 760 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 700 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 700 0 0 {name=l24 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_nmos.sym} 360 700 0 0 {name=MSN w=1u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 380 640 380 670 {}
N 380 730 380 760 {}
N 380 700 420 700 {}
N 320 700 340 700 {}
C {devices/lab_pin.sym} 380 640 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 760 0 1 {name=l26 sig_type=std_logic lab=rbtop}
C {devices/lab_pin.sym} 420 700 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 700 0 0 {name=l28 sig_type=std_logic lab=en}

C {sg13g2_pr/sg13_lv_pmos.sym} 560 700 0 0 {name=MSP w=1u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 580 640 580 670 {}
N 580 730 580 760 {}
N 580 700 620 700 {}
N 520 700 540 700 {}
C {devices/lab_pin.sym} 580 640 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 760 0 1 {name=l30 sig_type=std_logic lab=rbtop}
C {devices/lab_pin.sym} 620 700 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 700 0 0 {name=l32 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 820 700 0 0 {name=MUP w=0.5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 840 640 840 670 {}
N 840 730 840 760 {}
N 840 700 880 700 {}
N 780 700 800 700 {}
C {devices/lab_pin.sym} 840 640 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 760 0 1 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 700 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 700 0 0 {name=l36 sig_type=std_logic lab=en}

C {sg13g2_pr/sg13_lv_pmos.sym} 1020 700 0 0 {name=MUC w=0.5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 640 1040 670 {}
N 1040 730 1040 760 {}
N 1040 700 1080 700 {}
N 980 700 1000 700 {}
C {devices/lab_pin.sym} 1040 640 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 760 0 1 {name=l38 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1080 700 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 700 0 0 {name=l40 sig_type=std_logic lab=en}

C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=MDN w=0.5u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 640 1240 670 {}
N 1240 730 1240 760 {}
N 1240 700 1280 700 {}
N 1180 700 1200 700 {}
C {devices/lab_pin.sym} 1240 640 0 1 {name=l41 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l44 sig_type=std_logic lab=enb}
