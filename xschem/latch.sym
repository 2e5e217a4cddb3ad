v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} -90 -95 0 0 0.3 0.3 {}
T {@name} -90 75 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=clk dir=in}
T {clk} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=in}
T {inp} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inn dir=in}
T {inn} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=tail dir=inout}
T {tail} -95 4 0 0 0.2 0.2 {}
L 7 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=outp dir=out}
T {outp} 95 -56 0 1 0.2 0.2 {}
L 7 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=outn dir=out}
T {outn} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=p dir=inout}
T {p} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=q dir=inout}
T {q} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vdd dir=inout}
T {vdd} 95 24 0 1 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vss dir=inout}
T {vss} 95 44 0 1 0.2 0.2 {}
