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
C {devices/vsource.sym} -240 200 0 0 {name=Vinp value="pwl(0 \{vdd+dpre/2\} 12.5n \{vdd+dpre/2\} 12.52n \{vdd+dtest/2\})" savecurrent=false}
N -240 170 -240 150 {lab=inp}
C {devices/lab_pin.sym} -240 150 3 0 {name=l14 sig_type=std_logic lab=inp}
N -240 230 -240 250 {lab=0}
C {devices/lab_pin.sym} -240 250 1 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} -120 200 0 0 {name=Vinn value="pwl(0 \{vdd-dpre/2\} 12.5n \{vdd-dpre/2\} 12.52n \{vdd-dtest/2\})" savecurrent=false}
N -120 170 -120 150 {lab=inn}
C {devices/lab_pin.sym} -120 150 3 0 {name=l16 sig_type=std_logic lab=inn}
N -120 230 -120 250 {lab=0}
C {devices/lab_pin.sym} -120 250 1 0 {name=l17 sig_type=std_logic lab=0}
C {devices/capa.sym} 0 200 0 0 {name=Cout m=1 value="\{cload\}" footprint=1206 device="ceramic capacitor"}
N 0 170 0 150 {lab=out}
C {devices/lab_pin.sym} 0 150 3 0 {name=l18 sig_type=std_logic lab=out}
N 0 230 0 250 {lab=vss}
C {devices/lab_pin.sym} 0 250 1 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 200 0 0 {name=Coutb m=1 value="\{cload\}" footprint=1206 device="ceramic capacitor"}
N 120 170 120 150 {lab=outb}
C {devices/lab_pin.sym} 120 150 3 0 {name=l20 sig_type=std_logic lab=outb}
N 120 230 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 1 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -600 -400 0 0 {name=control only_toplevel=true value="
.param dpre=-0.04 dtest=0.001 cload=10f
.csparam vdd_level=\{vdd\}
.option reltol=1e-4
.control
set num_threads=1
* 0.1 mV is enough resolution for the spread of the offset; the window of 200 mV each way holds the
* largest schematic samples at ff_hot, and a flip point at its edge gives no figure
let steps = 12
let window = 0.2
let maxstep = 10e-12
let preset = -1

* every vector lives in the const plot, because each tran opens a plot of its own
* flip point after a preset cycle: preset is the side (+1 after a one, -1 after a zero)
let lo = -window
let hi = window
let step = 0
while step < steps
  let mid = (lo + hi) / 2
  let pre = mid + preset * 0.04
  alterparam dtest = $&mid
  alterparam dpre = $&pre
  reset
  tran 5p 20n 0 $&maxstep
  meas tran decision find v(out) at=19.9n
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
let far = abs(flip)

if far > window * 0.999
  echo error: the flip point lies at the edge of the search window, so the offset is not known
else
  let offset = flip * 1000
  echo offset_mv = $&offset
end
.endc
"}
