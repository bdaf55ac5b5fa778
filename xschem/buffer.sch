v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* buffer.sch    regenerative output buffer
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {buffer    regenerative output buffer} -200 -420 0 0 0.5 0.5 {}

T {current-source inverter} 0 -360 0 0 0.3 0.3 {layer=4}
T {keeper} 360 -360 0 0 0.3 0.3 {layer=4}
T {inverters} 660 -360 0 0 0.3 0.3 {layer=4}
T {1 uA from pbias, so out2
resting at its trip costs
no more than that} 180 -250 0 0 0.25 0.25 {layer=8}
T {trips at 1 uA near mid-rail} 180 190 0 0 0.25 0.25 {layer=8}
T {an eighth of MAL, so x
latches and out2 moves
some 50 mV to flip it} 480 -250 0 0 0.25 0.25 {layer=8}
T {drives the load
inverter} 1060 -130 0 0 0.25 0.25 {layer=8}
T {1 uA limits from the bias: x can
rest near this stage's trip before
the keeper flips, where the bare
stage drew up to 3 uA, and a long
input put 5 fF on x. MYPW holds y
high, so OUT low, with EN low} 780 160 0 0 0.25 0.25 {layer=8}

N -200 -300 1200 -300 {}
N -200 300 1200 300 {}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=out2}
C {devices/ipin.sym} -200 -200 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 1200 0 0 0 {name=p6 lab=OUT}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MAL w=2u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MAN w=0.15u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -300 120 -230 {}
N 120 -170 120 170 {}
N 120 230 120 300 {}
N 120 -200 160 -200 {}
N 160 -200 160 -300 {}
N 120 200 160 200 {}
N 160 200 160 300 {}
N -200 -200 80 -200 {}
N -200 0 40 0 {}
N 40 0 40 200 {}
N 40 200 80 200 {}
N -200 -120 -140 -120 {}
C {devices/lab_pin.sym} -140 -120 0 1 {name=l1 sig_type=std_logic lab=nbias}
N 120 0 200 0 {}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MKL w=0.5u l=4u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MKP w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MKN w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MKNL w=0.5u l=4u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -300 420 -230 {}
N 420 -170 420 -110 {}
N 420 -50 420 50 {}
N 420 110 420 170 {}
N 420 230 420 300 {}
N 420 -200 460 -200 {}
N 460 -200 460 -300 {}
N 420 -80 460 -80 {}
N 460 -80 460 -200 {}
N 420 80 460 80 {}
N 460 80 460 200 {}
N 420 200 460 200 {}
N 460 200 460 300 {}
N 360 -200 380 -200 {}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l3 sig_type=std_logic lab=pbias}
N 360 200 380 200 {}
C {devices/lab_pin.sym} 360 200 0 0 {name=l4 sig_type=std_logic lab=nbias}
N 380 -80 360 -80 {}
N 360 -80 360 80 {}
N 360 80 380 80 {}
N 320 0 360 0 {}
C {devices/lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=y}
N 420 0 500 0 {}
C {devices/lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=x}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MYP w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MYN w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MYPL w=2u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MYNL w=2u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -300 720 -230 {}
N 720 -170 720 -110 {}
N 720 -50 720 50 {}
N 720 110 720 170 {}
N 720 230 720 300 {}
N 680 -200 660 -200 {}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MYPW w=0.15u l=4u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -300 600 -230 {}
N 600 -170 600 -150 {}
N 600 -150 720 -150 {}
N 560 -200 540 -200 {}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 600 -200 620 -200 {}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 720 -200 740 -200 {}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 680 200 660 200 {}
C {devices/lab_pin.sym} 660 200 0 0 {name=l22 sig_type=std_logic lab=nbias}
N 720 200 740 200 {}
C {devices/lab_pin.sym} 740 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 720 -80 760 -80 {}
N 760 -80 760 -300 {}
N 720 80 760 80 {}
N 760 80 760 300 {}
N 680 -80 660 -80 {}
N 660 -80 660 80 {}
N 660 80 680 80 {}
N 620 0 660 0 {}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 sig_type=std_logic lab=x}
N 720 0 800 0 {}
C {devices/lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=y}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -80 0 0 {name=MBP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MBN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -300 1020 -110 {}
N 1020 -50 1020 50 {}
N 1020 110 1020 300 {}
N 1020 -80 1060 -80 {}
N 1060 -80 1060 -300 {}
N 1020 80 1060 80 {}
N 1060 80 1060 300 {}
N 980 -80 960 -80 {}
N 960 -80 960 80 {}
N 960 80 980 80 {}
N 920 0 960 0 {}
C {devices/lab_pin.sym} 920 0 0 0 {name=l9 sig_type=std_logic lab=y}
N 1020 0 1200 0 {}
