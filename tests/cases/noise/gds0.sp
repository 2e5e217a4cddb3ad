* channel conductance at zero drain-source voltage of the precharge pmos, tt, 27 C
* The gate is at 0 and the source and bulk at vdd, as in the reset case; the drain is 1 mV either side.
.lib cornerMOSlv.lib mos_tt
.temp 27
Vs s 0 1.2
Vg g 0 0
Vd d 0 1.2
XM d g s s sg13_lv_pmos w=0.3u l=0.13u ng=1
.control
set num_threads=1
dc Vd 1.199 1.201 0.002
let gds0 = abs(i(Vd)[1] - i(Vd)[0]) / 0.002
print gds0
.endc
.end
