v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* bias.sym    bias mirror and pair gate bias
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
L 4 -80 140 80 140 {}
L 4 -80 0 -80 140 {}
L 4 80 0 80 140 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en dir=in}
T {en} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=enb dir=in}
T {enb} -75 94 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=pbias dir=out}
T {pbias} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=pcasc dir=out}
T {pcasc} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=nbias dir=out}
T {nbias} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vg dir=out}
T {vg} 75 74 0 1 0.2 0.2 {}
T {@symname} -80 -25 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.2 0.2 {}
