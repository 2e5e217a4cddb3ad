v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=p}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=q}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=Min_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 270 -180 250 {lab=p}
C {devices/lab_pin.sym} -180 250 3 0 {name=l10 sig_type=std_logic lab=p}
N -180 330 -180 350 {lab=tail}
C {devices/lab_pin.sym} -180 350 1 0 {name=l11 sig_type=std_logic lab=tail}
N -220 300 -240 300 {lab=inp}
C {devices/lab_pin.sym} -240 300 0 0 {name=l12 sig_type=std_logic lab=inp}
N -180 300 -160 300 {lab=vss}
C {devices/lab_pin.sym} -160 300 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Min_q
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 270 220 250 {lab=q}
C {devices/lab_pin.sym} 220 250 3 0 {name=l14 sig_type=std_logic lab=q}
N 220 330 220 350 {lab=tail}
C {devices/lab_pin.sym} 220 350 1 0 {name=l15 sig_type=std_logic lab=tail}
N 180 300 160 300 {lab=inn}
C {devices/lab_pin.sym} 160 300 0 0 {name=l16 sig_type=std_logic lab=inn}
N 220 300 240 300 {lab=vss}
C {devices/lab_pin.sym} 240 300 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Mtail
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 420 20 400 {lab=tail}
C {devices/lab_pin.sym} 20 400 3 0 {name=l18 sig_type=std_logic lab=tail}
N 20 480 20 500 {lab=vss}
C {devices/lab_pin.sym} 20 500 1 0 {name=l19 sig_type=std_logic lab=vss}
N -20 450 -40 450 {lab=clk}
C {devices/lab_pin.sym} -40 450 0 0 {name=l20 sig_type=std_logic lab=clk}
N 20 450 40 450 {lab=vss}
C {devices/lab_pin.sym} 40 450 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=Mn_left
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 120 -180 100 {lab=outn}
C {devices/lab_pin.sym} -180 100 3 0 {name=l22 sig_type=std_logic lab=outn}
N -180 180 -180 200 {lab=p}
C {devices/lab_pin.sym} -180 200 1 0 {name=l23 sig_type=std_logic lab=p}
N -220 150 -240 150 {lab=outp}
C {devices/lab_pin.sym} -240 150 0 0 {name=l24 sig_type=std_logic lab=outp}
N -180 150 -160 150 {lab=vss}
C {devices/lab_pin.sym} -160 150 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=Mn_right
l=0.25u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 120 220 100 {lab=outp}
C {devices/lab_pin.sym} 220 100 3 0 {name=l26 sig_type=std_logic lab=outp}
N 220 180 220 200 {lab=q}
C {devices/lab_pin.sym} 220 200 1 0 {name=l27 sig_type=std_logic lab=q}
N 180 150 160 150 {lab=outn}
C {devices/lab_pin.sym} 160 150 0 0 {name=l28 sig_type=std_logic lab=outn}
N 220 150 240 150 {lab=vss}
C {devices/lab_pin.sym} 240 150 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=Mp_left
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -30 -180 -50 {lab=vdd}
C {devices/lab_pin.sym} -180 -50 3 0 {name=l30 sig_type=std_logic lab=vdd}
N -180 30 -180 50 {lab=outn}
C {devices/lab_pin.sym} -180 50 1 0 {name=l31 sig_type=std_logic lab=outn}
N -220 0 -240 0 {lab=outp}
C {devices/lab_pin.sym} -240 0 0 0 {name=l32 sig_type=std_logic lab=outp}
N -180 0 -160 0 {lab=vdd}
C {devices/lab_pin.sym} -160 0 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mp_right
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=vdd}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l34 sig_type=std_logic lab=vdd}
N 220 30 220 50 {lab=outp}
C {devices/lab_pin.sym} 220 50 1 0 {name=l35 sig_type=std_logic lab=outp}
N 180 0 160 0 {lab=outn}
C {devices/lab_pin.sym} 160 0 0 0 {name=l36 sig_type=std_logic lab=outn}
N 220 0 240 0 {lab=vdd}
C {devices/lab_pin.sym} 240 0 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=Mpre_outn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -380 -30 -380 -50 {lab=vdd}
C {devices/lab_pin.sym} -380 -50 3 0 {name=l38 sig_type=std_logic lab=vdd}
N -380 30 -380 50 {lab=outn}
C {devices/lab_pin.sym} -380 50 1 0 {name=l39 sig_type=std_logic lab=outn}
N -420 0 -440 0 {lab=clk}
C {devices/lab_pin.sym} -440 0 0 0 {name=l40 sig_type=std_logic lab=clk}
N -380 0 -360 0 {lab=vdd}
C {devices/lab_pin.sym} -360 0 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpre_outp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=vdd}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l42 sig_type=std_logic lab=vdd}
N 420 30 420 50 {lab=outp}
C {devices/lab_pin.sym} 420 50 1 0 {name=l43 sig_type=std_logic lab=outp}
N 380 0 360 0 {lab=clk}
C {devices/lab_pin.sym} 360 0 0 0 {name=l44 sig_type=std_logic lab=clk}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=Mpre_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -380 170 -380 150 {lab=vdd}
C {devices/lab_pin.sym} -380 150 3 0 {name=l46 sig_type=std_logic lab=vdd}
N -380 230 -380 250 {lab=p}
C {devices/lab_pin.sym} -380 250 1 0 {name=l47 sig_type=std_logic lab=p}
N -420 200 -440 200 {lab=clk}
C {devices/lab_pin.sym} -440 200 0 0 {name=l48 sig_type=std_logic lab=clk}
N -380 200 -360 200 {lab=vdd}
C {devices/lab_pin.sym} -360 200 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mpre_q
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 170 420 150 {lab=vdd}
C {devices/lab_pin.sym} 420 150 3 0 {name=l50 sig_type=std_logic lab=vdd}
N 420 230 420 250 {lab=q}
C {devices/lab_pin.sym} 420 250 1 0 {name=l51 sig_type=std_logic lab=q}
N 380 200 360 200 {lab=clk}
C {devices/lab_pin.sym} 360 200 0 0 {name=l52 sig_type=std_logic lab=clk}
N 420 200 440 200 {lab=vdd}
C {devices/lab_pin.sym} 440 200 2 0 {name=l53 sig_type=std_logic lab=vdd}
