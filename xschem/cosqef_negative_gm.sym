v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 70 100 70 {}
L 4 -100 -10 -100 70 {}
L 4 100 -10 100 70 {}
B 5 -122.5 7.5 -117.5 12.5 {name=tankp dir=inout}
L 4 -120 10 -100 10 {}
T {tankp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=tankn dir=inout}
L 4 -120 30 -100 30 {}
T {tankn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vss dir=inout}
L 4 -120 50 -100 50 {}
T {vss} -95 44 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=tail dir=inout}
L 4 120 10 100 10 {}
T {tail} 95 4 0 1 0.2 0.2 {}
T {@symname} -90 75 0 0 0.25 0.25 {}
T {@name} -90 -30 0 0 0.2 0.2 {}
