v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VDDL dir=out}
T {VDDD} -75 -47 0 0 0.2 0.2 {}
T {IBIAS} -75 -7 0 0 0.2 0.2 {}
T {VSS} -75 33 0 0 0.2 0.2 {}
T {VDDL} 35 -7 0 0 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.25 0.25 {}
