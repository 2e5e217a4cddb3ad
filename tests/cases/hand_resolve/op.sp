* small-signal parameters of the cross-coupled devices at the regeneration point, tt
* The point (outp = outn = 0.572 V, p = q = 0.034 V) is read off a transient at the balance.
.lib cornerMOSlv.lib mos_tt
Vdd vdd 0 1.2
Vm m 0 0.572
Vs s 0 0.034
XMn m m s 0 sg13_lv_nmos w=3u l=0.25u ng=1
XMp m m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* the fine trim varactors of one output at the middle code, every trim_f pin low: the outp devices in one,
* on a gate of their own at the point, whose capacitance an ac run reads
Vv v 0 dc 0.572 ac 1
XMv 0 v 0 0 sg13_lv_nmos w=3.24u l=0.13u ng=1
.control
set num_threads=1
op
let n_gm = @n.xmn.nsg13_lv_nmos[gm]
let p_gm = @n.xmp.nsg13_lv_pmos[gm]
let n_gds = @n.xmn.nsg13_lv_nmos[gds]
let p_gds = @n.xmp.nsg13_lv_pmos[gds]
let n_cgate = @n.xmn.nsg13_lv_nmos[cgs] + @n.xmn.nsg13_lv_nmos[cgb]
let p_cgate = @n.xmp.nsg13_lv_pmos[cgs] + @n.xmp.nsg13_lv_pmos[cgb]
let n_cjd = @n.xmn.nsg13_lv_nmos[cjd]
let p_cjd = @n.xmp.nsg13_lv_pmos[cjd]
let n_cdg = @n.xmn.nsg13_lv_nmos[cdg]
let p_cdg = @n.xmp.nsg13_lv_pmos[cdg]
echo device $&n_gm $&p_gm $&n_gds $&p_gds $&n_cgate $&p_cgate $&n_cjd $&p_cjd $&n_cdg $&p_cdg
* the current through one inverter at the point, which the energy hand check uses
let through = -i(Vdd)
echo through $&through
* the operating-point capacitances of the varactor leave out part of its gate capacitance, so take it
* from the gate current at 1 MHz
ac lin 1 1e6 1e6
let array = -imag(i(vv)) / (2 * pi * 1e6)
echo array $&array
.endc
.end
