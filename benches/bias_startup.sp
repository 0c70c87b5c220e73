amux_bias start-up with its lines loaded by the gates they feed
.include spice/amux_bias.sp

* VDD ramps over the first 2 us with the bench current on
* VDDD feeds nothing in the bias generator, so its ramp is left out. PD stays low.
vdd vdd 0 pwl(0 0 2u {vdd})
ibias vdd ibias 10u
xdut ibias vl vh vht vm 0 vdd 0 amux_bias

* loads, the gates of every block on each line as drawn in their schematics
* Drains sit where a live channel or TIA holds them, so each gate sees its own channel charge.
* VL and VH: two tails in each of eight channels and in the idle set
xtailn dn vl 0 0 sg13_hv_nmos w=60u l=8u ng=6 m=18
vdn dn 0 0.4
xtailp dp vh vdd vdd sg13_hv_pmos w=160u l=8u ng=8 m=18
vdp dp 0 pwl(0 0 2u {vdd-0.4})
xpullup dpu vh vdd vdd sg13_hv_pmos w=8u l=2u
vdpu dpu 0 pwl(0 0 2u {vdd-0.4})

* VHT: tail, output source and cascode bias of both TIAs
xtiatail dt vht vdd vdd sg13_hv_pmos w=100u l=2u ng=4 m=2
vdt dt 0 pwl(0 0 2u {vdd-0.6})
xtiasource dout vht vdd vdd sg13_hv_pmos w=440u l=2u ng=16 m=2
vdout dout 0 pwl(0 0 2u {vdd/2})
xtiacascode dcb vht vdd vdd sg13_hv_pmos w=10u l=2u m=2
vdcb dcb 0 0.9

* VM: both TIAs' reference inputs and capacitors, and the followers of the idle set
xtiainput dx vm dt dt sg13_hv_pmos w=60u l=0.5u ng=4 m=2
vdx dx 0 0.4
xtiacap vm 0 cap_cmim w=40.8u l=40.8u m=2
xfollown vdd vm sn 0 sg13_hv_nmos w=20u l=1u ng=2 m=2
rsn sn 0 1meg
xfollowp 0 vm sp vdd sg13_hv_pmos w=40u l=1u ng=4 m=2
rsp vdd sp 1meg

.save v(vl) v(vh) v(vht) v(vm)
.control
tran 5n 15u 0 5n uic
set wr_singlescale
set wr_vecnames
let vl = v(vl)
let vh = v(vh)
let vht = v(vht)
let vm = v(vm)
wrdata $inputdir/bias_startup.txt vl vh vht vm
.endc
.end
