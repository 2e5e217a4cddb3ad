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
