* small-signal parameters of the cross-coupled devices at the regeneration point, tt
* The point (outp = outn = 0.526 V, p = q = 0.025 V) is read off the 1 mV transient.
.lib cornerMOSlv.lib mos_tt
Vdd vdd 0 1.2
Vm m 0 0.526
Vs s 0 0.025
XMn m m s 0 sg13_lv_nmos w=6u l=0.25u ng=2
XMp m m vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2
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
.endc
.end
