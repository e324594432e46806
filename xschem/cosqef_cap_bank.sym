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
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
B 5 -122.5 7.5 -117.5 12.5 {name=tankp dir=inout}
L 4 -120 10 -100 10 {}
T {tankp} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=tankn dir=inout}
L 4 -120 30 -100 30 {}
T {tankn} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=f0 dir=in}
L 4 -120 50 -100 50 {}
T {f0} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=f1 dir=in}
L 4 -120 70 -100 70 {}
T {f1} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=f2 dir=in}
L 4 -120 90 -100 90 {}
T {f2} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=f3 dir=in}
L 4 -120 110 -100 110 {}
T {f3} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vss dir=inout}
L 4 -120 130 -100 130 {}
T {vss} -95 124 0 0 0.2 0.2 {}
T {@symname} -90 155 0 0 0.25 0.25 {}
T {@name} -90 -30 0 0 0.2 0.2 {}
