anode-mux model: input-referred noise of channel 3 into a bus held at VM

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vmbias 0 vdd 0 amux_bias
vmid vm 0 {vdd/2}

* channel 3 through 1 kOhm, the others at VM
vdiff vdiff 0 dc 0 ac 1
bp sp 0 v=v(vm)+0.5*v(vdiff)
bn sn 0 v=v(vm)-0.5*v(vdiff)
rp sp inp3 1k
rn sn inn3 1k
ven3 en3 0 {vdd}

* bus lines held at VM, their currents sensed as a voltage for .noise
vbusp vm iop 0
vbusn vm ion 0
hsensep sensep 0 vbusp 1
hsensen sensen 0 vbusn 1
xdut vm vm vm vm vm vm inp3 inn3 vm vm vm vm vm vm vm vm
+ 0 0 0 en3 0 0 0 0 0 iop ion vm vl vh vdd 0 amux_array

.control
set wr_singlescale
set wr_vecnames
noise v(sensep, sensen) vdiff dec 10 100 1meg
setplot noise1
wrdata $inputdir/model_noise.txt inoise_spectrum
.endc
.end
