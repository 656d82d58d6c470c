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
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=y dir=inout}
T {y} -75 -85 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=x dir=inout}
T {x} -75 -45 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=xs dir=inout}
T {xs} -75 35 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=z dir=inout}
T {z} 55 -5 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=nbias dir=inout}
T {nbias} -75 75 0 0 0.2 0.2 {}
L 4 -40 -120 -40 -100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=pbias dir=inout}
T {pbias} -35 -95 0 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
B 5 37.5 -122.5 42.5 -117.5 {name=vdd dir=inout}
T {vdd} 45 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 5 80 0 0 0.2 0.2 {}
L 4 -40 100 -40 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=en dir=inout}
T {en} -35 80 0 0 0.2 0.2 {}
L 4 40 100 40 120 {}
B 5 37.5 117.5 42.5 122.5 {name=en_delayed dir=inout}
T {en_delayed} 45 80 0 0 0.2 0.2 {}
