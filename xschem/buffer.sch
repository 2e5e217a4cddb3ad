v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -800 -370 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -800 -340 0 0 {name=p3 lab=out}
C {devices/opin.sym} -800 -310 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -800 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=Mset_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -580 -30 -580 -50 {lab=outp}
C {devices/lab_pin.sym} -580 -50 3 0 {name=l7 sig_type=std_logic lab=outp}
N -580 30 -580 50 {lab=set}
C {devices/lab_pin.sym} -580 50 1 0 {name=l8 sig_type=std_logic lab=set}
N -620 0 -640 0 {lab=outn}
C {devices/lab_pin.sym} -640 0 0 0 {name=l9 sig_type=std_logic lab=outn}
N -580 0 -560 0 {lab=vdd}
C {devices/lab_pin.sym} -560 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=Mset_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -580 170 -580 150 {lab=set}
C {devices/lab_pin.sym} -580 150 3 0 {name=l11 sig_type=std_logic lab=set}
N -580 230 -580 250 {lab=vss}
C {devices/lab_pin.sym} -580 250 1 0 {name=l12 sig_type=std_logic lab=vss}
N -620 200 -640 200 {lab=outn}
C {devices/lab_pin.sym} -640 200 0 0 {name=l13 sig_type=std_logic lab=outn}
N -580 200 -560 200 {lab=vss}
C {devices/lab_pin.sym} -560 200 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 0 0 0 {name=Msf_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -430 -30 -430 -50 {lab=vdd}
C {devices/lab_pin.sym} -430 -50 3 0 {name=l15 sig_type=std_logic lab=vdd}
N -430 30 -430 50 {lab=sf}
C {devices/lab_pin.sym} -430 50 1 0 {name=l16 sig_type=std_logic lab=sf}
N -470 0 -490 0 {lab=set}
C {devices/lab_pin.sym} -490 0 0 0 {name=l17 sig_type=std_logic lab=set}
N -430 0 -410 0 {lab=vdd}
C {devices/lab_pin.sym} -410 0 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 200 0 0 {name=Msf_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -430 170 -430 150 {lab=sf}
C {devices/lab_pin.sym} -430 150 3 0 {name=l19 sig_type=std_logic lab=sf}
N -430 230 -430 250 {lab=outn}
C {devices/lab_pin.sym} -430 250 1 0 {name=l20 sig_type=std_logic lab=outn}
N -470 200 -490 200 {lab=outp}
C {devices/lab_pin.sym} -490 200 0 0 {name=l21 sig_type=std_logic lab=outp}
N -430 200 -410 200 {lab=vss}
C {devices/lab_pin.sym} -410 200 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=Mup_out
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -280 -30 -280 -50 {lab=vdd}
C {devices/lab_pin.sym} -280 -50 3 0 {name=l23 sig_type=std_logic lab=vdd}
N -280 30 -280 50 {lab=out}
C {devices/lab_pin.sym} -280 50 1 0 {name=l24 sig_type=std_logic lab=out}
N -320 0 -340 0 {lab=sf}
C {devices/lab_pin.sym} -340 0 0 0 {name=l25 sig_type=std_logic lab=sf}
N -280 0 -260 0 {lab=vdd}
C {devices/lab_pin.sym} -260 0 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=Mdown_outb
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -280 170 -280 150 {lab=outb}
C {devices/lab_pin.sym} -280 150 3 0 {name=l27 sig_type=std_logic lab=outb}
N -280 230 -280 250 {lab=vss}
C {devices/lab_pin.sym} -280 250 1 0 {name=l28 sig_type=std_logic lab=vss}
N -320 200 -340 200 {lab=set}
C {devices/lab_pin.sym} -340 200 0 0 {name=l29 sig_type=std_logic lab=set}
N -280 200 -260 200 {lab=vss}
C {devices/lab_pin.sym} -260 200 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=Mkeep_out_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -130 -30 -130 -50 {lab=vdd}
C {devices/lab_pin.sym} -130 -50 3 0 {name=l31 sig_type=std_logic lab=vdd}
N -130 30 -130 50 {lab=out}
C {devices/lab_pin.sym} -130 50 1 0 {name=l32 sig_type=std_logic lab=out}
N -170 0 -190 0 {lab=outb}
C {devices/lab_pin.sym} -190 0 0 0 {name=l33 sig_type=std_logic lab=outb}
N -130 0 -110 0 {lab=vdd}
C {devices/lab_pin.sym} -110 0 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=Mkeep_out_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -130 170 -130 150 {lab=out}
C {devices/lab_pin.sym} -130 150 3 0 {name=l35 sig_type=std_logic lab=out}
N -130 230 -130 250 {lab=vss}
C {devices/lab_pin.sym} -130 250 1 0 {name=l36 sig_type=std_logic lab=vss}
N -170 200 -190 200 {lab=outb}
C {devices/lab_pin.sym} -190 200 0 0 {name=l37 sig_type=std_logic lab=outb}
N -130 200 -110 200 {lab=vss}
C {devices/lab_pin.sym} -110 200 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mreset_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=outn}
C {devices/lab_pin.sym} 620 -50 3 0 {name=l39 sig_type=std_logic lab=outn}
N 620 30 620 50 {lab=reset}
C {devices/lab_pin.sym} 620 50 1 0 {name=l40 sig_type=std_logic lab=reset}
N 580 0 560 0 {lab=outp}
C {devices/lab_pin.sym} 560 0 0 0 {name=l41 sig_type=std_logic lab=outp}
N 620 0 640 0 {lab=vdd}
C {devices/lab_pin.sym} 640 0 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mreset_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 150 {lab=reset}
C {devices/lab_pin.sym} 620 150 3 0 {name=l43 sig_type=std_logic lab=reset}
N 620 230 620 250 {lab=vss}
C {devices/lab_pin.sym} 620 250 1 0 {name=l44 sig_type=std_logic lab=vss}
N 580 200 560 200 {lab=outp}
C {devices/lab_pin.sym} 560 200 0 0 {name=l45 sig_type=std_logic lab=outp}
N 620 200 640 200 {lab=vss}
C {devices/lab_pin.sym} 640 200 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=Mrf_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 470 -30 470 -50 {lab=vdd}
C {devices/lab_pin.sym} 470 -50 3 0 {name=l47 sig_type=std_logic lab=vdd}
N 470 30 470 50 {lab=rf}
C {devices/lab_pin.sym} 470 50 1 0 {name=l48 sig_type=std_logic lab=rf}
N 430 0 410 0 {lab=reset}
C {devices/lab_pin.sym} 410 0 0 0 {name=l49 sig_type=std_logic lab=reset}
N 470 0 490 0 {lab=vdd}
C {devices/lab_pin.sym} 490 0 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=Mrf_n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 470 170 470 150 {lab=rf}
C {devices/lab_pin.sym} 470 150 3 0 {name=l51 sig_type=std_logic lab=rf}
N 470 230 470 250 {lab=outp}
C {devices/lab_pin.sym} 470 250 1 0 {name=l52 sig_type=std_logic lab=outp}
N 430 200 410 200 {lab=outn}
C {devices/lab_pin.sym} 410 200 0 0 {name=l53 sig_type=std_logic lab=outn}
N 470 200 490 200 {lab=vss}
C {devices/lab_pin.sym} 490 200 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mup_outb
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=vdd}
C {devices/lab_pin.sym} 320 -50 3 0 {name=l55 sig_type=std_logic lab=vdd}
N 320 30 320 50 {lab=outb}
C {devices/lab_pin.sym} 320 50 1 0 {name=l56 sig_type=std_logic lab=outb}
N 280 0 260 0 {lab=rf}
C {devices/lab_pin.sym} 260 0 0 0 {name=l57 sig_type=std_logic lab=rf}
N 320 0 340 0 {lab=vdd}
C {devices/lab_pin.sym} 340 0 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mdown_out
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 170 320 150 {lab=out}
C {devices/lab_pin.sym} 320 150 3 0 {name=l59 sig_type=std_logic lab=out}
N 320 230 320 250 {lab=vss}
C {devices/lab_pin.sym} 320 250 1 0 {name=l60 sig_type=std_logic lab=vss}
N 280 200 260 200 {lab=reset}
C {devices/lab_pin.sym} 260 200 0 0 {name=l61 sig_type=std_logic lab=reset}
N 320 200 340 200 {lab=vss}
C {devices/lab_pin.sym} 340 200 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=Mkeep_outb_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 170 -30 170 -50 {lab=vdd}
C {devices/lab_pin.sym} 170 -50 3 0 {name=l63 sig_type=std_logic lab=vdd}
N 170 30 170 50 {lab=outb}
C {devices/lab_pin.sym} 170 50 1 0 {name=l64 sig_type=std_logic lab=outb}
N 130 0 110 0 {lab=out}
C {devices/lab_pin.sym} 110 0 0 0 {name=l65 sig_type=std_logic lab=out}
N 170 0 190 0 {lab=vdd}
C {devices/lab_pin.sym} 190 0 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=Mkeep_outb_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 170 170 170 150 {lab=outb}
C {devices/lab_pin.sym} 170 150 3 0 {name=l67 sig_type=std_logic lab=outb}
N 170 230 170 250 {lab=vss}
C {devices/lab_pin.sym} 170 250 1 0 {name=l68 sig_type=std_logic lab=vss}
N 130 200 110 200 {lab=out}
C {devices/lab_pin.sym} 110 200 0 0 {name=l69 sig_type=std_logic lab=out}
N 170 200 190 200 {lab=vss}
C {devices/lab_pin.sym} 190 200 2 0 {name=l70 sig_type=std_logic lab=vss}
