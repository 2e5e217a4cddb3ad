* hand check of the trim steps at tt: the input device at the start of evaluation, and a varactor in both states
* The integration nodes are held a quarter of the way down (0.9 V) with both input gates at vdd, and the tail
* device on, so that the tail settles where the pair puts it.
.lib cornerMOSlv.lib mos_tt
Vg g 0 1.2
Vd d 0 0.9
XMp d g tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMq d g tail 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMt tail g 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* 1 um of varactor with its gate at the same 0.9 V, drain and source low (inverted) or at vdd (depleted)
Vv v 0 dc 0.9 ac 1
Vtrim trim 0 0
XMv trim v trim 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
let ratio = @n.xmp.nsg13_lv_nmos[ids] / @n.xmp.nsg13_lv_nmos[gm]
echo pair $&ratio
ac lin 1 1e6 1e6
let inverted = -imag(i(vv)) / (2 * pi * 1e6)
echo inverted $&inverted
alter vtrim dc=1.2
ac lin 1 1e6 1e6
let depleted = -imag(i(vv)) / (2 * pi * 1e6)
echo depleted $&depleted
.endc
.end
