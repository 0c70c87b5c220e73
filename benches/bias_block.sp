amux_bias alone: reference voltages and the tail currents they set
.include spice/amux_bias.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vm 0 vdd 0 amux_bias

* one tail of each side, drains held where a live channel puts them
xtailn dn vl 0 0 sg13_hv_nmos w=60u l=8u ng=6
vdn dn 0 0.4
xtailp dp vh vdd vdd sg13_hv_pmos w=160u l=8u ng=8
vdp vdd dp 0.4

.control
op
let vm_ratio = v(vm)/v(vdd)
let vl_v = v(vl)
let vh_drop_v = v(vdd) - v(vh)
let vha_drop_v = v(vdd) - v(xbias.vha)
let vht_drop_v = v(vdd) - v(vht)
let tail_n_ua = -1e6*i(vdn)
let tail_p_ua = -1e6*i(vdp)
let bias_ua = -1e6*i(vdd)
print vm_ratio vl_v vh_drop_v vha_drop_v vht_drop_v tail_n_ua tail_p_ua bias_ua
.endc
.end
