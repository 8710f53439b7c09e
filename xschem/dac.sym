v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 7 -100 0 -80 0 {}
T {vss} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=v1p dir=inout}
L 7 -100 20 -80 20 {}
T {v1p} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=v1n dir=inout}
L 7 -100 40 -80 40 {}
T {v1n} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dp dir=in}
L 7 -100 60 -80 60 {}
T {dp} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=dn dir=in}
L 7 -100 80 -80 80 {}
T {dn} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=nb_dac dir=in}
L 7 -100 100 -80 100 {}
T {nb_dac} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=range dir=in}
L 7 -100 120 -80 120 {}
T {range} -75 114 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.2 0.2 {}
