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
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=iref dir=in}
L 4 -120 30 -100 30 {}
T {iref} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=q0 dir=in}
L 4 -120 50 -100 50 {}
T {q0} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=q1 dir=in}
L 4 -120 70 -100 70 {}
T {q1} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=q2 dir=in}
L 4 -120 90 -100 90 {}
T {q2} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=q3 dir=in}
L 4 -120 110 -100 110 {}
T {q3} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=q4 dir=in}
L 4 -120 130 -100 130 {}
T {q4} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vss dir=inout}
L 4 -120 150 -100 150 {}
T {vss} -95 144 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=tail dir=inout}
L 4 120 10 100 10 {}
T {tail} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=nbias dir=out}
L 4 120 30 100 30 {}
T {nbias} 95 24 0 1 0.2 0.2 {}
T {@symname} -90 175 0 0 0.25 0.25 {}
T {@name} -90 -30 0 0 0.2 0.2 {}
