v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 310 100 310 {}
L 4 -100 -50 -100 310 {}
L 4 100 -50 100 310 {}
T {@symname} -90 -75 0 0 0.3 0.3 {}
T {@name} -90 315 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=clk dir=in}
T {clk} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inp dir=in}
T {inp} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inn dir=in}
T {inn} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=trim_c0 dir=in}
T {trim_c0} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=trim_c1 dir=in}
T {trim_c1} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=trim_c2 dir=in}
T {trim_c2} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=trim_c3 dir=in}
T {trim_c3} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=trim_cb0 dir=in}
T {trim_cb0} -95 104 0 0 0.2 0.2 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=trim_cb1 dir=in}
T {trim_cb1} -95 124 0 0 0.2 0.2 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=trim_cb2 dir=in}
T {trim_cb2} -95 144 0 0 0.2 0.2 {}
L 7 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=trim_cb3 dir=in}
T {trim_cb3} -95 164 0 0 0.2 0.2 {}
L 7 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=trim_f0 dir=in}
T {trim_f0} -95 184 0 0 0.2 0.2 {}
L 7 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=trim_f1 dir=in}
T {trim_f1} -95 204 0 0 0.2 0.2 {}
L 7 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=trim_f2 dir=in}
T {trim_f2} -95 224 0 0 0.2 0.2 {}
L 7 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=trim_f3 dir=in}
T {trim_f3} -95 244 0 0 0.2 0.2 {}
L 7 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=trim_f4 dir=in}
T {trim_f4} -95 264 0 0 0.2 0.2 {}
L 7 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=trim_f5 dir=in}
T {trim_f5} -95 284 0 0 0.2 0.2 {}
L 7 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=out dir=out}
T {out} 95 -36 0 1 0.2 0.2 {}
L 7 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outb dir=out}
T {outb} 95 -16 0 1 0.2 0.2 {}
L 7 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout}
T {vdd} 95 4 0 1 0.2 0.2 {}
L 7 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
T {vss} 95 24 0 1 0.2 0.2 {}
