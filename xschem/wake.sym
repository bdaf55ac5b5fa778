v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* wake.sym    output hold until the bias settles
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 120 80 120 {}
L 4 -80 0 -80 120 {}
L 4 80 0 80 120 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pbias dir=in}
T {pbias} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pcasc dir=in}
T {pcasc} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=enb dir=in}
T {enb} -75 94 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=out2 dir=out}
T {out2} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -25 0 0 0.3 0.3 {}
T {@name} -80 125 0 0 0.2 0.2 {}
