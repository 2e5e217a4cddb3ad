v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -270 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=out}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -600 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {latch.sym} -200 0 0 0 {name=xlatch}
N -320 -50 -360 -50 {lab=clk}
C {devices/lab_pin.sym} -360 -50 0 0 {name=l8 sig_type=std_logic lab=clk}
N -320 -30 -360 -30 {lab=inp}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l9 sig_type=std_logic lab=inp}
N -320 -10 -360 -10 {lab=inn}
C {devices/lab_pin.sym} -360 -10 0 0 {name=l10 sig_type=std_logic lab=inn}
N -320 10 -360 10 {lab=tail}
C {devices/lab_pin.sym} -360 10 0 0 {name=l30 sig_type=std_logic lab=tail}
N -80 -50 -40 -50 {lab=outp}
C {devices/lab_pin.sym} -40 -50 2 0 {name=l11 sig_type=std_logic lab=outp}
N -80 -30 -40 -30 {lab=outn}
C {devices/lab_pin.sym} -40 -30 2 0 {name=l12 sig_type=std_logic lab=outn}
N -80 -10 -40 -10 {lab=p}
C {devices/lab_pin.sym} -40 -10 2 0 {name=l13 sig_type=std_logic lab=p}
N -80 10 -40 10 {lab=q}
C {devices/lab_pin.sym} -40 10 2 0 {name=l14 sig_type=std_logic lab=q}
N -80 30 -40 30 {lab=vdd}
C {devices/lab_pin.sym} -40 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
N -80 50 -40 50 {lab=vss}
C {devices/lab_pin.sym} -40 50 2 0 {name=l16 sig_type=std_logic lab=vss}
C {buffer.sym} 300 0 0 0 {name=xbuffer}
N 180 -30 140 -30 {lab=outp}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
N 180 -10 140 -10 {lab=outn}
C {devices/lab_pin.sym} 140 -10 0 0 {name=l18 sig_type=std_logic lab=outn}
N 420 -30 460 -30 {lab=out}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l19 sig_type=std_logic lab=out}
N 420 -10 460 -10 {lab=outb}
C {devices/lab_pin.sym} 460 -10 2 0 {name=l20 sig_type=std_logic lab=outb}
N 420 10 460 10 {lab=vdd}
C {devices/lab_pin.sym} 460 10 2 0 {name=l21 sig_type=std_logic lab=vdd}
N 420 30 460 30 {lab=vss}
C {devices/lab_pin.sym} 460 30 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=trim_c0}
C {devices/ipin.sym} -600 -60 0 0 {name=p9 lab=trim_c1}
C {devices/ipin.sym} -600 -30 0 0 {name=p10 lab=trim_c2}
C {devices/ipin.sym} -600 0 0 0 {name=p11 lab=trim_c3}
C {devices/ipin.sym} -600 30 0 0 {name=p12 lab=trim_cb0}
C {devices/ipin.sym} -600 60 0 0 {name=p13 lab=trim_cb1}
C {devices/ipin.sym} -600 90 0 0 {name=p14 lab=trim_cb2}
C {devices/ipin.sym} -600 120 0 0 {name=p15 lab=trim_cb3}
C {devices/ipin.sym} -600 150 0 0 {name=p16 lab=trim_f0}
C {devices/ipin.sym} -600 180 0 0 {name=p17 lab=trim_f1}
C {devices/ipin.sym} -600 210 0 0 {name=p18 lab=trim_f2}
C {devices/ipin.sym} -600 240 0 0 {name=p19 lab=trim_f3}
C {devices/ipin.sym} -600 270 0 0 {name=p20 lab=trim_f4}
C {devices/ipin.sym} -600 300 0 0 {name=p21 lab=trim_f5}
C {trim.sym} -200 400 0 0 {name=xtrim}
N -320 400 -360 400 {lab=p}
C {devices/lab_pin.sym} -360 400 0 0 {name=l101 sig_type=std_logic lab=p}
N -320 420 -360 420 {lab=q}
C {devices/lab_pin.sym} -360 420 0 0 {name=l102 sig_type=std_logic lab=q}
N -320 440 -360 440 {lab=tail}
C {devices/lab_pin.sym} -360 440 0 0 {name=l103 sig_type=std_logic lab=tail}
N -320 460 -360 460 {lab=outp}
C {devices/lab_pin.sym} -360 460 0 0 {name=l104 sig_type=std_logic lab=outp}
N -320 480 -360 480 {lab=outn}
C {devices/lab_pin.sym} -360 480 0 0 {name=l105 sig_type=std_logic lab=outn}
N -320 500 -360 500 {lab=trim_c0}
C {devices/lab_pin.sym} -360 500 0 0 {name=l106 sig_type=std_logic lab=trim_c0}
N -320 520 -360 520 {lab=trim_c1}
C {devices/lab_pin.sym} -360 520 0 0 {name=l107 sig_type=std_logic lab=trim_c1}
N -320 540 -360 540 {lab=trim_c2}
C {devices/lab_pin.sym} -360 540 0 0 {name=l108 sig_type=std_logic lab=trim_c2}
N -320 560 -360 560 {lab=trim_c3}
C {devices/lab_pin.sym} -360 560 0 0 {name=l109 sig_type=std_logic lab=trim_c3}
N -320 580 -360 580 {lab=trim_cb0}
C {devices/lab_pin.sym} -360 580 0 0 {name=l110 sig_type=std_logic lab=trim_cb0}
N -320 600 -360 600 {lab=trim_cb1}
C {devices/lab_pin.sym} -360 600 0 0 {name=l111 sig_type=std_logic lab=trim_cb1}
N -320 620 -360 620 {lab=trim_cb2}
C {devices/lab_pin.sym} -360 620 0 0 {name=l112 sig_type=std_logic lab=trim_cb2}
N -320 640 -360 640 {lab=trim_cb3}
C {devices/lab_pin.sym} -360 640 0 0 {name=l113 sig_type=std_logic lab=trim_cb3}
N -320 660 -360 660 {lab=trim_f0}
C {devices/lab_pin.sym} -360 660 0 0 {name=l114 sig_type=std_logic lab=trim_f0}
N -320 680 -360 680 {lab=trim_f1}
C {devices/lab_pin.sym} -360 680 0 0 {name=l115 sig_type=std_logic lab=trim_f1}
N -320 700 -360 700 {lab=trim_f2}
C {devices/lab_pin.sym} -360 700 0 0 {name=l116 sig_type=std_logic lab=trim_f2}
N -320 720 -360 720 {lab=trim_f3}
C {devices/lab_pin.sym} -360 720 0 0 {name=l117 sig_type=std_logic lab=trim_f3}
N -320 740 -360 740 {lab=trim_f4}
C {devices/lab_pin.sym} -360 740 0 0 {name=l118 sig_type=std_logic lab=trim_f4}
N -320 760 -360 760 {lab=trim_f5}
C {devices/lab_pin.sym} -360 760 0 0 {name=l119 sig_type=std_logic lab=trim_f5}
N -320 780 -360 780 {lab=vss}
C {devices/lab_pin.sym} -360 780 0 0 {name=l120 sig_type=std_logic lab=vss}
