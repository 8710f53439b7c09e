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
L 4 -80 260 80 260 {}
L 4 -80 -20 -80 260 {}
L 4 80 -20 80 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout}
L 7 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
L 7 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bias_en dir=in}
L 7 -100 60 -80 60 {}
T {bias_en} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=boost dir=in}
L 7 -100 80 -80 80 {}
T {boost} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=range dir=in}
L 7 -100 100 -80 100 {}
T {range} -75 94 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=pb_tail dir=out}
L 7 80 100 100 100 {}
T {pb_tail} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=pb_cas dir=out}
L 7 80 120 100 120 {}
T {pb_cas} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=pb_tail2 dir=out}
L 7 80 140 100 140 {}
T {pb_tail2} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=pb_cmfb dir=out}
L 7 80 160 100 160 {}
T {pb_cmfb} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=nb_dac dir=out}
L 7 80 180 100 180 {}
T {nb_dac} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=vcm1 dir=out}
L 7 80 200 100 200 {}
T {vcm1} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=vcm2 dir=out}
L 7 80 220 100 220 {}
T {vcm2} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=cmo1 dir=out}
L 7 80 240 100 240 {}
T {cmo1} 75 234 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 265 0 0 0.2 0.2 {}
