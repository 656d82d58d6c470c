v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.25 0.25 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=inout}
T {iref} -75 -25 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=y dir=inout}
T {y} -75 15 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=nbias dir=inout}
T {nbias} 25 -25 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=pbias dir=inout}
T {pbias} 25 15 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 5 -60 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 40 0 0 0.2 0.2 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=en dir=inout}
T {en} -35 40 0 0 0.2 0.2 {}
L 4 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=en_delayed dir=inout}
T {en_delayed} 45 40 0 0 0.2 0.2 {}
