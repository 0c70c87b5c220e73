amux_array alone: differential bus current of channel 3 over the input range, bus held at VM
.include spice/amux_bias.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vmbias 0 vdd 0 amux_bias

* A stiff VM, because the bus's common-mode current would move the divider's own VM with the input.
vmid vm 0 {vdd/2}

* front ends through 1 kOhm, channel 3 swept and the others at VM
vdiff vdiff 0 0
bp sp 0 v=v(vm)+0.5*v(vdiff)
bn sn 0 v=v(vm)-0.5*v(vdiff)
rs3p sp inp3 1k
rs3n sn inn3 1k
rs0p vm inp0 1k
rs0n vm inn0 1k
rs1p vm inp1 1k
rs1n vm inn1 1k
rs2p vm inp2 1k
rs2n vm inn2 1k
rs4p vm inp4 1k
rs4n vm inn4 1k
rs5p vm inp5 1k
rs5n vm inn5 1k
rs6p vm inp6 1k
rs6n vm inn6 1k
rs7p vm inp7 1k
rs7n vm inn7 1k

* channel 3 enabled at 3.3 V
ven3 en3 0 {vdd}
xarray inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ 0 0 0 en3 0 0 0 0 0 iop ion vm vl vh vdd 0 amux_array
viop vm iop 0
vion vm ion 0

* With the default gmin the first point of a sweep on the extracted array came out 0.6 uA off on
* the bus, while the same point reached from its neighbour did not.
.options reltol=1e-6 vntol=1e-9 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.2 0.2 0.005
let iout = i(viop) - i(vion)
wrdata $inputdir/array_linearity.txt iout
.endc
.end
