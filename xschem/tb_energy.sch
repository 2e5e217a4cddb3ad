v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {trng.sym} 0 0 0 0 {name=xdut}
N -120 -30 -160 -30 {lab=clk}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l1 sig_type=std_logic lab=clk}
N -120 -10 -160 -10 {lab=inp}
C {devices/lab_pin.sym} -160 -10 0 0 {name=l2 sig_type=std_logic lab=inp}
N -120 10 -160 10 {lab=inn}
C {devices/lab_pin.sym} -160 10 0 0 {name=l3 sig_type=std_logic lab=inn}
N 120 -30 160 -30 {lab=out}
C {devices/lab_pin.sym} 160 -30 2 0 {name=l4 sig_type=std_logic lab=out}
N 120 -10 160 -10 {lab=outb}
C {devices/lab_pin.sym} 160 -10 2 0 {name=l5 sig_type=std_logic lab=outb}
N 120 10 160 10 {lab=vdd}
C {devices/lab_pin.sym} 160 10 2 0 {name=l6 sig_type=std_logic lab=vdd}
N 120 30 160 30 {lab=vss}
C {devices/lab_pin.sym} 160 30 2 0 {name=l7 sig_type=std_logic lab=vss}
N -120 30 -160 30 {lab=trim_c0}
C {devices/lab_pin.sym} -160 30 0 0 {name=l_trim_c0 sig_type=std_logic lab=trim_c0}
N -120 50 -160 50 {lab=trim_c1}
C {devices/lab_pin.sym} -160 50 0 0 {name=l_trim_c1 sig_type=std_logic lab=trim_c1}
N -120 70 -160 70 {lab=trim_c2}
C {devices/lab_pin.sym} -160 70 0 0 {name=l_trim_c2 sig_type=std_logic lab=trim_c2}
N -120 90 -160 90 {lab=trim_c3}
C {devices/lab_pin.sym} -160 90 0 0 {name=l_trim_c3 sig_type=std_logic lab=trim_c3}
N -120 110 -160 110 {lab=trim_cb0}
C {devices/lab_pin.sym} -160 110 0 0 {name=l_trim_cb0 sig_type=std_logic lab=trim_cb0}
N -120 130 -160 130 {lab=trim_cb1}
C {devices/lab_pin.sym} -160 130 0 0 {name=l_trim_cb1 sig_type=std_logic lab=trim_cb1}
N -120 150 -160 150 {lab=trim_cb2}
C {devices/lab_pin.sym} -160 150 0 0 {name=l_trim_cb2 sig_type=std_logic lab=trim_cb2}
N -120 170 -160 170 {lab=trim_cb3}
C {devices/lab_pin.sym} -160 170 0 0 {name=l_trim_cb3 sig_type=std_logic lab=trim_cb3}
N -120 190 -160 190 {lab=trim_f0}
C {devices/lab_pin.sym} -160 190 0 0 {name=l_trim_f0 sig_type=std_logic lab=trim_f0}
N -120 210 -160 210 {lab=trim_f1}
C {devices/lab_pin.sym} -160 210 0 0 {name=l_trim_f1 sig_type=std_logic lab=trim_f1}
N -120 230 -160 230 {lab=trim_f2}
C {devices/lab_pin.sym} -160 230 0 0 {name=l_trim_f2 sig_type=std_logic lab=trim_f2}
N -120 250 -160 250 {lab=trim_f3}
C {devices/lab_pin.sym} -160 250 0 0 {name=l_trim_f3 sig_type=std_logic lab=trim_f3}
N -120 270 -160 270 {lab=trim_f4}
C {devices/lab_pin.sym} -160 270 0 0 {name=l_trim_f4 sig_type=std_logic lab=trim_f4}
N -120 290 -160 290 {lab=trim_f5}
C {devices/lab_pin.sym} -160 290 0 0 {name=l_trim_f5 sig_type=std_logic lab=trim_f5}
C {devices/vsource.sym} -600 200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
N -600 170 -600 150 {lab=vdd}
C {devices/lab_pin.sym} -600 150 3 0 {name=l8 sig_type=std_logic lab=vdd}
N -600 230 -600 250 {lab=0}
C {devices/lab_pin.sym} -600 250 1 0 {name=l9 sig_type=std_logic lab=0}
C {devices/vsource.sym} -480 200 0 0 {name=Vss value="0" savecurrent=false}
N -480 170 -480 150 {lab=vss}
C {devices/lab_pin.sym} -480 150 3 0 {name=l10 sig_type=std_logic lab=vss}
N -480 230 -480 250 {lab=0}
C {devices/lab_pin.sym} -480 250 1 0 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 200 0 0 {name=Vclk value="pulse(0 \{vdd\} 5n 20p 20p 4.98n 10n)" savecurrent=false}
N -360 170 -360 150 {lab=clk}
C {devices/lab_pin.sym} -360 150 3 0 {name=l12 sig_type=std_logic lab=clk}
N -360 230 -360 250 {lab=0}
C {devices/lab_pin.sym} -360 250 1 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 200 0 0 {name=Vinp value="\{vdd+balance\}" savecurrent=false}
N -240 170 -240 150 {lab=inp}
C {devices/lab_pin.sym} -240 150 3 0 {name=l14 sig_type=std_logic lab=inp}
N -240 230 -240 250 {lab=noise}
C {devices/lab_pin.sym} -240 250 1 0 {name=l15 sig_type=std_logic lab=noise}
C {devices/vsource.sym} 360 200 0 0 {name=Vnoise value="trrandom(2 10n 2.5n \{sigma\} 0)" savecurrent=false}
N 360 170 360 150 {lab=noise}
C {devices/lab_pin.sym} 360 150 3 0 {name=l16 sig_type=std_logic lab=noise}
N 360 230 360 250 {lab=0}
C {devices/lab_pin.sym} 360 250 1 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=Vinn value="\{vdd\}" savecurrent=false}
N 0 170 0 150 {lab=inn}
C {devices/lab_pin.sym} 0 150 3 0 {name=l18 sig_type=std_logic lab=inn}
N 0 230 0 250 {lab=0}
C {devices/lab_pin.sym} 0 250 1 0 {name=l19 sig_type=std_logic lab=0}
C {devices/capa.sym} 120 200 0 0 {name=Cout m=1 value="\{cload\}" footprint=1206 device="ceramic capacitor"}
N 120 170 120 150 {lab=out}
C {devices/lab_pin.sym} 120 150 3 0 {name=l20 sig_type=std_logic lab=out}
N 120 230 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 1 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 200 0 0 {name=Coutb m=1 value="\{cload\}" footprint=1206 device="ceramic capacitor"}
N 240 170 240 150 {lab=outb}
C {devices/lab_pin.sym} 240 150 3 0 {name=l22 sig_type=std_logic lab=outb}
N 240 230 240 250 {lab=vss}
C {devices/lab_pin.sym} 240 250 1 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -600 -400 0 0 {name=control only_toplevel=true value="
* one held value per cycle, changing in the middle of every reset phase
* Gear with a 5 ps maximum step, the coarsest setting that stays within 1% of the reference run at
* every corner with no bit deciding otherwise (doc/energy.rst). The trapezoidal rule rings on the
* current of a source that drives a capacitance directly, which adds 14 to 24% to the positive part of
* i(vclk). The balance is searched with the same options as the measured run, so that the
* integration error does not bias the bits.
.param cload=10f sigma=0 balance=0
.csparam vdd_level=\{vdd\}
.option reltol=1e-4 method=gear
.save v(clk) v(out) v(noise) i(vdd) i(vclk) i(vtrim_c0) i(vtrim_c1) i(vtrim_c2) i(vtrim_c3) i(vtrim_cb0) i(vtrim_cb1) i(vtrim_cb2) i(vtrim_cb3) i(vtrim_f0) i(vtrim_f1) i(vtrim_f2) i(vtrim_f3) i(vtrim_f4) i(vtrim_f5)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let steps = 16
let window = 0.02
let maxstep = 5e-12
let noise_sigma = 0.6e-3

* noiseless bisection to the balance input, every vector in the const plot
let lo = -window
let hi = window
let step = 0
while step < steps
  let mid = (lo + hi) / 2
  alterparam balance = $&mid
  reset
  tran 10p 19.9n 0 $&maxstep
  let decision = v(out)[length(time) - 1]
  set decision = $&decision
  setplot const
  if $decision > vdd_level / 2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let flip = (lo + hi) / 2
let balance_mv = flip * 1000
echo balance_mv = $&balance_mv

* 20 warm-up and 200 measured cycles with the noise on
alterparam balance = $&flip
alterparam sigma = $&noise_sigma
reset
tran 10p 2210n 0 $&maxstep
wrdata energy.txt v(clk) v(out) v(noise) i(vdd) i(vclk) i(vtrim_c0) i(vtrim_c1) i(vtrim_c2) i(vtrim_c3) i(vtrim_cb0) i(vtrim_cb1) i(vtrim_cb2) i(vtrim_cb3) i(vtrim_f0) i(vtrim_f1) i(vtrim_f2) i(vtrim_f3) i(vtrim_f4) i(vtrim_f5)
.endc
"}
C {devices/vsource.sym} -600 800 0 0 {name=Vtrim_c0 value="\{vdd*(floor(trim_coarse/1)-2*floor(trim_coarse/2))\}" savecurrent=false}
N -600 770 -600 750 {lab=trim_c0}
C {devices/lab_pin.sym} -600 750 3 0 {name=l_vtrim_c0 sig_type=std_logic lab=trim_c0}
N -600 830 -600 850 {lab=0}
C {devices/lab_pin.sym} -600 850 1 0 {name=l_vtrim_c0_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} -480 800 0 0 {name=Vtrim_cb0 value="\{vdd*(1-(floor(trim_coarse/1)-2*floor(trim_coarse/2)))\}" savecurrent=false}
N -480 770 -480 750 {lab=trim_cb0}
C {devices/lab_pin.sym} -480 750 3 0 {name=l_vtrim_cb0 sig_type=std_logic lab=trim_cb0}
N -480 830 -480 850 {lab=0}
C {devices/lab_pin.sym} -480 850 1 0 {name=l_vtrim_cb0_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} -360 800 0 0 {name=Vtrim_c1 value="\{vdd*(floor(trim_coarse/2)-2*floor(trim_coarse/4))\}" savecurrent=false}
N -360 770 -360 750 {lab=trim_c1}
C {devices/lab_pin.sym} -360 750 3 0 {name=l_vtrim_c1 sig_type=std_logic lab=trim_c1}
N -360 830 -360 850 {lab=0}
C {devices/lab_pin.sym} -360 850 1 0 {name=l_vtrim_c1_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} -240 800 0 0 {name=Vtrim_cb1 value="\{vdd*(1-(floor(trim_coarse/2)-2*floor(trim_coarse/4)))\}" savecurrent=false}
N -240 770 -240 750 {lab=trim_cb1}
C {devices/lab_pin.sym} -240 750 3 0 {name=l_vtrim_cb1 sig_type=std_logic lab=trim_cb1}
N -240 830 -240 850 {lab=0}
C {devices/lab_pin.sym} -240 850 1 0 {name=l_vtrim_cb1_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 800 0 0 {name=Vtrim_c2 value="\{vdd*(floor(trim_coarse/4)-2*floor(trim_coarse/8))\}" savecurrent=false}
N -120 770 -120 750 {lab=trim_c2}
C {devices/lab_pin.sym} -120 750 3 0 {name=l_vtrim_c2 sig_type=std_logic lab=trim_c2}
N -120 830 -120 850 {lab=0}
C {devices/lab_pin.sym} -120 850 1 0 {name=l_vtrim_c2_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 800 0 0 {name=Vtrim_cb2 value="\{vdd*(1-(floor(trim_coarse/4)-2*floor(trim_coarse/8)))\}" savecurrent=false}
N 0 770 0 750 {lab=trim_cb2}
C {devices/lab_pin.sym} 0 750 3 0 {name=l_vtrim_cb2 sig_type=std_logic lab=trim_cb2}
N 0 830 0 850 {lab=0}
C {devices/lab_pin.sym} 0 850 1 0 {name=l_vtrim_cb2_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 800 0 0 {name=Vtrim_c3 value="\{vdd*(floor(trim_coarse/8)-2*floor(trim_coarse/16))\}" savecurrent=false}
N 120 770 120 750 {lab=trim_c3}
C {devices/lab_pin.sym} 120 750 3 0 {name=l_vtrim_c3 sig_type=std_logic lab=trim_c3}
N 120 830 120 850 {lab=0}
C {devices/lab_pin.sym} 120 850 1 0 {name=l_vtrim_c3_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 800 0 0 {name=Vtrim_cb3 value="\{vdd*(1-(floor(trim_coarse/8)-2*floor(trim_coarse/16)))\}" savecurrent=false}
N 240 770 240 750 {lab=trim_cb3}
C {devices/lab_pin.sym} 240 750 3 0 {name=l_vtrim_cb3 sig_type=std_logic lab=trim_cb3}
N 240 830 240 850 {lab=0}
C {devices/lab_pin.sym} 240 850 1 0 {name=l_vtrim_cb3_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 800 0 0 {name=Vtrim_f0 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/1)-2*floor((trim_fine+64*(trim_fine<0))/2))\}" savecurrent=false}
N 360 770 360 750 {lab=trim_f0}
C {devices/lab_pin.sym} 360 750 3 0 {name=l_vtrim_f0 sig_type=std_logic lab=trim_f0}
N 360 830 360 850 {lab=0}
C {devices/lab_pin.sym} 360 850 1 0 {name=l_vtrim_f0_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 800 0 0 {name=Vtrim_f1 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/2)-2*floor((trim_fine+64*(trim_fine<0))/4))\}" savecurrent=false}
N 480 770 480 750 {lab=trim_f1}
C {devices/lab_pin.sym} 480 750 3 0 {name=l_vtrim_f1 sig_type=std_logic lab=trim_f1}
N 480 830 480 850 {lab=0}
C {devices/lab_pin.sym} 480 850 1 0 {name=l_vtrim_f1_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 800 0 0 {name=Vtrim_f2 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/4)-2*floor((trim_fine+64*(trim_fine<0))/8))\}" savecurrent=false}
N 600 770 600 750 {lab=trim_f2}
C {devices/lab_pin.sym} 600 750 3 0 {name=l_vtrim_f2 sig_type=std_logic lab=trim_f2}
N 600 830 600 850 {lab=0}
C {devices/lab_pin.sym} 600 850 1 0 {name=l_vtrim_f2_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 720 800 0 0 {name=Vtrim_f3 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/8)-2*floor((trim_fine+64*(trim_fine<0))/16))\}" savecurrent=false}
N 720 770 720 750 {lab=trim_f3}
C {devices/lab_pin.sym} 720 750 3 0 {name=l_vtrim_f3 sig_type=std_logic lab=trim_f3}
N 720 830 720 850 {lab=0}
C {devices/lab_pin.sym} 720 850 1 0 {name=l_vtrim_f3_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 840 800 0 0 {name=Vtrim_f4 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/16)-2*floor((trim_fine+64*(trim_fine<0))/32))\}" savecurrent=false}
N 840 770 840 750 {lab=trim_f4}
C {devices/lab_pin.sym} 840 750 3 0 {name=l_vtrim_f4 sig_type=std_logic lab=trim_f4}
N 840 830 840 850 {lab=0}
C {devices/lab_pin.sym} 840 850 1 0 {name=l_vtrim_f4_0 sig_type=std_logic lab=0}
C {devices/vsource.sym} 960 800 0 0 {name=Vtrim_f5 value="\{vdd*(floor((trim_fine+64*(trim_fine<0))/32)-2*floor((trim_fine+64*(trim_fine<0))/64))\}" savecurrent=false}
N 960 770 960 750 {lab=trim_f5}
C {devices/lab_pin.sym} 960 750 3 0 {name=l_vtrim_f5 sig_type=std_logic lab=trim_f5}
N 960 830 960 850 {lab=0}
C {devices/lab_pin.sym} 960 850 1 0 {name=l_vtrim_f5_0 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -600 650 0 0 {name=trim only_toplevel=true value="
* trim code of every bench that does not search it
.param trim_coarse=8 trim_fine=0
"}
