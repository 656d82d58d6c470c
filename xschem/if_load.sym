v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.25 0.25 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ifp dir=inout}
T {ifp} 45 -65 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ifn dir=inout}
T {ifn} 45 -25 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cm_drive dir=inout}
T {cm_drive} -75 15 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cm_centre dir=inout}
T {cm_centre} -75 55 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=nbias dir=inout}
T {nbias} -75 -65 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pbias dir=inout}
T {pbias} -75 -25 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 5 -100 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 5 80 0 0 0.2 0.2 {}
L 4 -40 100 -40 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=en dir=inout}
T {en} -35 80 0 0 0.2 0.2 {}
