v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 400 100 400 {}
L 4 -100 -20 -100 400 {}
L 4 100 -20 100 400 {}
T {@symname} -90 -45 0 0 0.3 0.3 {}
T {@name} -90 405 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=p dir=inout}
T {p} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=q dir=inout}
T {q} -95 14 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tail dir=inout}
T {tail} -95 34 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outp dir=inout}
T {outp} -95 54 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=outn dir=inout}
T {outn} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim_c0 dir=inout}
T {trim_c0} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim_c1 dir=inout}
T {trim_c1} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=trim_c2 dir=inout}
T {trim_c2} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim_c3 dir=inout}
T {trim_c3} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=trim_cb0 dir=inout}
T {trim_cb0} -95 174 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=trim_cb1 dir=inout}
T {trim_cb1} -95 194 0 0 0.2 0.2 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=trim_cb2 dir=inout}
T {trim_cb2} -95 214 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=trim_cb3 dir=inout}
T {trim_cb3} -95 234 0 0 0.2 0.2 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=trim_f0 dir=inout}
T {trim_f0} -95 254 0 0 0.2 0.2 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=trim_f1 dir=inout}
T {trim_f1} -95 274 0 0 0.2 0.2 {}
L 7 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=trim_f2 dir=inout}
T {trim_f2} -95 294 0 0 0.2 0.2 {}
L 7 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=trim_f3 dir=inout}
T {trim_f3} -95 314 0 0 0.2 0.2 {}
L 7 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=trim_f4 dir=inout}
T {trim_f4} -95 334 0 0 0.2 0.2 {}
L 7 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=trim_f5 dir=inout}
T {trim_f5} -95 354 0 0 0.2 0.2 {}
L 7 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=vss dir=inout}
T {vss} -95 374 0 0 0.2 0.2 {}
