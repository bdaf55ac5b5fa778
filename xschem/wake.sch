v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* wake.sch    output hold until the bias settles
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {wake    output hold until the bias settles} -200 -420 0 0 0.5 0.5 {}

T {replica DAC unit} -20 -360 0 0 0.3 0.3 {layer=4}
T {integrator} 280 -360 0 0 0.3 0.3 {layer=4}
T {threshold} 580 -360 0 0 0.3 0.3 {layer=4}
T {out2 hold} 960 -360 0 0 0.3 0.3 {layer=4}
T {one unit of the trim DAC,
so the charge follows the
bias as the correction does} -20 180 0 0 0.25 0.25 {layer=8}
T {about 75 fF: the hold ends
0.7 to 1.1 us after the unit
passes 90 percent, with the
bias at 98 percent or more} 280 140 0 0 0.25 0.25 {layer=8}
T {long, so the reset leaks
little into the replica
while EN is high} 280 250 0 0 0.25 0.25 {layer=8}
T {long input stage, so its
crowbar current stays low
while ramp crosses} 580 180 0 0 0.25 0.25 {layer=8}
T {overrides M10 of stage 2
with out2 within 20 mV
of VDD} 960 180 0 0 0.25 0.25 {layer=8}

N -200 -300 1200 -300 {}
N -200 300 1200 300 {}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=pcasc}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=enb}
C {devices/opin.sym} 1200 0 0 0 {name=p6 lab=out2}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MU w=0.5u l=20u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MK w=0.5u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -300 120 -230 {}
N 120 -170 120 -130 {}
N 120 -70 120 0 {}
N 120 -200 160 -200 {}
N 160 -200 160 -300 {}
N 120 -100 160 -100 {}
N 160 -100 160 -200 {}
N -200 -200 80 -200 {}
N -200 -120 60 -120 {}
N 60 -120 60 -100 {}
N 60 -100 80 -100 {}
N 120 0 500 0 {}
C {devices/lab_wire.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=ux}
C {devices/lab_wire.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=ramp}

C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CW w=7u l=7u model=cap_cmim spiceprefix=X}
N 300 0 300 70 {}
N 300 130 300 300 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MR w=0.5u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 440 0 440 170 {}
N 440 230 440 300 {}
N 440 200 480 200 {}
N 480 200 480 300 {}
N -200 200 400 200 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=MIP w=0.3u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 80 0 0 {name=MIN w=0.3u l=1u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -300 660 -110 {}
N 660 -50 660 50 {}
N 660 110 660 300 {}
N 660 -80 700 -80 {}
N 700 -80 700 -300 {}
N 660 80 700 80 {}
N 700 80 700 300 {}
N 620 -80 600 -80 {}
N 600 -80 600 80 {}
N 600 80 620 80 {}
N 500 0 600 0 {}
N 660 0 740 0 {}
C {devices/lab_wire.sym} 720 0 0 0 {name=l3 sig_type=std_logic lab=readyb}

C {sg13g2_pr/sg13_lv_pmos.sym} 820 -80 0 0 {name=MJP w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=MJN w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -300 840 -110 {}
N 840 -50 840 50 {}
N 840 110 840 300 {}
N 840 -80 880 -80 {}
N 880 -80 880 -300 {}
N 840 80 880 80 {}
N 880 80 880 300 {}
N 800 -80 780 -80 {}
N 780 -80 780 80 {}
N 780 80 800 80 {}
N 740 0 780 0 {}
N 840 0 960 0 {}
C {devices/lab_wire.sym} 920 0 0 0 {name=l4 sig_type=std_logic lab=ready}

C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=MH w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 -300 1060 -110 {}
N 1060 -80 1100 -80 {}
N 1100 -80 1100 -300 {}
N 1020 -80 980 -80 {}
N 980 -80 980 0 {}
N 960 0 980 0 {}
N 1060 -50 1060 0 {}
N 1060 0 1200 0 {}
