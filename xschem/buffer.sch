v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -700 -340 0 0 {name=p3 lab=out}
C {devices/opin.sym} -700 -310 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -700 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -700 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=Mset_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -480 170 -480 150 {lab=set}
C {devices/lab_pin.sym} -480 150 3 0 {name=l7 sig_type=std_logic lab=set}
N -480 230 -480 250 {lab=vss}
C {devices/lab_pin.sym} -480 250 1 0 {name=l8 sig_type=std_logic lab=vss}
N -520 200 -540 200 {lab=outn}
C {devices/lab_pin.sym} -540 200 0 0 {name=l9 sig_type=std_logic lab=outn}
N -480 200 -460 200 {lab=vss}
C {devices/lab_pin.sym} -460 200 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=Mset_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -480 -30 -480 -50 {lab=vdd}
C {devices/lab_pin.sym} -480 -50 3 0 {name=l11 sig_type=std_logic lab=vdd}
N -480 30 -480 50 {lab=set}
C {devices/lab_pin.sym} -480 50 1 0 {name=l12 sig_type=std_logic lab=set}
N -520 0 -540 0 {lab=outn}
C {devices/lab_pin.sym} -540 0 0 0 {name=l13 sig_type=std_logic lab=outn}
N -480 0 -460 0 {lab=vdd}
C {devices/lab_pin.sym} -460 0 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=Mreset_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 170 520 150 {lab=reset}
C {devices/lab_pin.sym} 520 150 3 0 {name=l15 sig_type=std_logic lab=reset}
N 520 230 520 250 {lab=vss}
C {devices/lab_pin.sym} 520 250 1 0 {name=l16 sig_type=std_logic lab=vss}
N 480 200 460 200 {lab=outp}
C {devices/lab_pin.sym} 460 200 0 0 {name=l17 sig_type=std_logic lab=outp}
N 520 200 540 200 {lab=vss}
C {devices/lab_pin.sym} 540 200 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mreset_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 520 -30 520 -50 {lab=vdd}
C {devices/lab_pin.sym} 520 -50 3 0 {name=l19 sig_type=std_logic lab=vdd}
N 520 30 520 50 {lab=reset}
C {devices/lab_pin.sym} 520 50 1 0 {name=l20 sig_type=std_logic lab=reset}
N 480 0 460 0 {lab=outp}
C {devices/lab_pin.sym} 460 0 0 0 {name=l21 sig_type=std_logic lab=outp}
N 520 0 540 0 {lab=vdd}
C {devices/lab_pin.sym} 540 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=Mhold_n_a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 170 -280 150 {lab=hold_n}
C {devices/lab_pin.sym} -280 150 3 0 {name=l23 sig_type=std_logic lab=hold_n}
N -280 230 -280 250 {lab=vss}
C {devices/lab_pin.sym} -280 250 1 0 {name=l24 sig_type=std_logic lab=vss}
N -320 200 -340 200 {lab=set}
C {devices/lab_pin.sym} -340 200 0 0 {name=l25 sig_type=std_logic lab=set}
N -280 200 -260 200 {lab=vss}
C {devices/lab_pin.sym} -260 200 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Mhold_n_b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 170 -180 150 {lab=hold_n}
C {devices/lab_pin.sym} -180 150 3 0 {name=l27 sig_type=std_logic lab=hold_n}
N -180 230 -180 250 {lab=vss}
C {devices/lab_pin.sym} -180 250 1 0 {name=l28 sig_type=std_logic lab=vss}
N -220 200 -240 200 {lab=hold_p}
C {devices/lab_pin.sym} -240 200 0 0 {name=l29 sig_type=std_logic lab=hold_p}
N -180 200 -160 200 {lab=vss}
C {devices/lab_pin.sym} -160 200 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -150 0 0 {name=Mhold_n_top
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -230 -180 -230 -200 {lab=vdd}
C {devices/lab_pin.sym} -230 -200 3 0 {name=l31 sig_type=std_logic lab=vdd}
N -230 -120 -230 -100 {lab=hold_n_mid}
C {devices/lab_pin.sym} -230 -100 1 0 {name=l32 sig_type=std_logic lab=hold_n_mid}
N -270 -150 -290 -150 {lab=set}
C {devices/lab_pin.sym} -290 -150 0 0 {name=l33 sig_type=std_logic lab=set}
N -230 -150 -210 -150 {lab=vdd}
C {devices/lab_pin.sym} -210 -150 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 0 0 0 {name=Mhold_n_bot
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -230 -30 -230 -50 {lab=hold_n_mid}
C {devices/lab_pin.sym} -230 -50 3 0 {name=l35 sig_type=std_logic lab=hold_n_mid}
N -230 30 -230 50 {lab=hold_n}
C {devices/lab_pin.sym} -230 50 1 0 {name=l36 sig_type=std_logic lab=hold_n}
N -270 0 -290 0 {lab=hold_p}
C {devices/lab_pin.sym} -290 0 0 0 {name=l37 sig_type=std_logic lab=hold_p}
N -230 0 -210 0 {lab=vdd}
C {devices/lab_pin.sym} -210 0 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mhold_p_a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 170 320 150 {lab=hold_p}
C {devices/lab_pin.sym} 320 150 3 0 {name=l39 sig_type=std_logic lab=hold_p}
N 320 230 320 250 {lab=vss}
C {devices/lab_pin.sym} 320 250 1 0 {name=l40 sig_type=std_logic lab=vss}
N 280 200 260 200 {lab=reset}
C {devices/lab_pin.sym} 260 200 0 0 {name=l41 sig_type=std_logic lab=reset}
N 320 200 340 200 {lab=vss}
C {devices/lab_pin.sym} 340 200 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mhold_p_b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 170 220 150 {lab=hold_p}
C {devices/lab_pin.sym} 220 150 3 0 {name=l43 sig_type=std_logic lab=hold_p}
N 220 230 220 250 {lab=vss}
C {devices/lab_pin.sym} 220 250 1 0 {name=l44 sig_type=std_logic lab=vss}
N 180 200 160 200 {lab=hold_n}
C {devices/lab_pin.sym} 160 200 0 0 {name=l45 sig_type=std_logic lab=hold_n}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=Mhold_p_top
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -180 270 -200 {lab=vdd}
C {devices/lab_pin.sym} 270 -200 3 0 {name=l47 sig_type=std_logic lab=vdd}
N 270 -120 270 -100 {lab=hold_p_mid}
C {devices/lab_pin.sym} 270 -100 1 0 {name=l48 sig_type=std_logic lab=hold_p_mid}
N 230 -150 210 -150 {lab=reset}
C {devices/lab_pin.sym} 210 -150 0 0 {name=l49 sig_type=std_logic lab=reset}
N 270 -150 290 -150 {lab=vdd}
C {devices/lab_pin.sym} 290 -150 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=Mhold_p_bot
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 270 -30 270 -50 {lab=hold_p_mid}
C {devices/lab_pin.sym} 270 -50 3 0 {name=l51 sig_type=std_logic lab=hold_p_mid}
N 270 30 270 50 {lab=hold_p}
C {devices/lab_pin.sym} 270 50 1 0 {name=l52 sig_type=std_logic lab=hold_p}
N 230 0 210 0 {lab=hold_n}
C {devices/lab_pin.sym} 210 0 0 0 {name=l53 sig_type=std_logic lab=hold_n}
N 270 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 200 0 0 {name=Mout_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -30 170 -30 150 {lab=out}
C {devices/lab_pin.sym} -30 150 3 0 {name=l55 sig_type=std_logic lab=out}
N -30 230 -30 250 {lab=vss}
C {devices/lab_pin.sym} -30 250 1 0 {name=l56 sig_type=std_logic lab=vss}
N -70 200 -90 200 {lab=hold_n}
C {devices/lab_pin.sym} -90 200 0 0 {name=l57 sig_type=std_logic lab=hold_n}
N -30 200 -10 200 {lab=vss}
C {devices/lab_pin.sym} -10 200 2 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 0 0 0 {name=Mout_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -30 -30 -30 -50 {lab=vdd}
C {devices/lab_pin.sym} -30 -50 3 0 {name=l59 sig_type=std_logic lab=vdd}
N -30 30 -30 50 {lab=out}
C {devices/lab_pin.sym} -30 50 1 0 {name=l60 sig_type=std_logic lab=out}
N -70 0 -90 0 {lab=hold_n}
C {devices/lab_pin.sym} -90 0 0 0 {name=l61 sig_type=std_logic lab=hold_n}
N -30 0 -10 0 {lab=vdd}
C {devices/lab_pin.sym} -10 0 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 200 0 0 {name=Moutb_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 70 170 70 150 {lab=outb}
C {devices/lab_pin.sym} 70 150 3 0 {name=l63 sig_type=std_logic lab=outb}
N 70 230 70 250 {lab=vss}
C {devices/lab_pin.sym} 70 250 1 0 {name=l64 sig_type=std_logic lab=vss}
N 30 200 10 200 {lab=hold_p}
C {devices/lab_pin.sym} 10 200 0 0 {name=l65 sig_type=std_logic lab=hold_p}
N 70 200 90 200 {lab=vss}
C {devices/lab_pin.sym} 90 200 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 0 0 0 {name=Moutb_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 70 -30 70 -50 {lab=vdd}
C {devices/lab_pin.sym} 70 -50 3 0 {name=l67 sig_type=std_logic lab=vdd}
N 70 30 70 50 {lab=outb}
C {devices/lab_pin.sym} 70 50 1 0 {name=l68 sig_type=std_logic lab=outb}
N 30 0 10 0 {lab=hold_p}
C {devices/lab_pin.sym} 10 0 0 0 {name=l69 sig_type=std_logic lab=hold_p}
N 70 0 90 0 {lab=vdd}
C {devices/lab_pin.sym} 90 0 2 0 {name=l70 sig_type=std_logic lab=vdd}
