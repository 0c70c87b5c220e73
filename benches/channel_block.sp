amux_channel alone: transconductance into a bus held at VM
.include spice/amux_bias.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vmbias 0 vdd 0 amux_bias

* A stiff VM, because the bus's common-mode current would move the divider's own VM with the input.
vmid vm 0 {vdd/2}

* front end through 1 kOhm, bus lines held at VM by the bench
vdiff vdiff 0 0
bp sp 0 v=v(vm)+0.5*v(vdiff)
bn sn 0 v=v(vm)-0.5*v(vdiff)
rp sp inp 1k
rn sn inn 1k
viop vm iop 0
vion vm ion 0
ven en 0 {vdd}
xdut inp inn iop ion en vl vh vdd 0 amux_channel

* gmin as in the array's own bench, whose first sweep point came out 0.6 uA off at the default.
.options reltol=1e-6 vntol=1e-9 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vdiff -0.2 0.2 0.005
let iout = i(viop) - i(vion)
let icm = (i(viop) + i(vion))/2
wrdata $inputdir/channel_block.txt iout
let zero = length(iout)/2 - 0.5
let gm_us = 1e6*(iout[zero + 1] - iout[zero - 1])/0.01
let bus_cm_ua = 1e6*icm[zero]
print gm_us bus_cm_ua
.endc
.end
