anode-mux model: the tail gate lines VL and VH through nine slots of a scan at dwell 14

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 10u
xbias ibias vl vh vht vmbias 0 vdd 0 amux_bias
vmid vm 0 {vdd/2}

* the scan bench's inputs through 1 kOhm
bp0 sp0 0 v=v(vm)+0.5*(-0.175)
bn0 sn0 0 v=v(vm)-0.5*(-0.175)
rp0 sp0 inp0 1k
rn0 sn0 inn0 1k
bp1 sp1 0 v=v(vm)+0.5*(0.175)
bn1 sn1 0 v=v(vm)-0.5*(0.175)
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
bp2 sp2 0 v=v(vm)+0.5*(-0.125)
bn2 sn2 0 v=v(vm)-0.5*(-0.125)
rp2 sp2 inp2 1k
rn2 sn2 inn2 1k
bp3 sp3 0 v=v(vm)+0.5*(0.125)
bn3 sn3 0 v=v(vm)-0.5*(0.125)
rp3 sp3 inp3 1k
rn3 sn3 inn3 1k
bp4 sp4 0 v=v(vm)+0.5*(-0.075)
bn4 sn4 0 v=v(vm)-0.5*(-0.075)
rp4 sp4 inp4 1k
rn4 sn4 inn4 1k
bp5 sp5 0 v=v(vm)+0.5*(0.075)
bn5 sn5 0 v=v(vm)-0.5*(0.075)
rp5 sp5 inp5 1k
rn5 sn5 inn5 1k
bp6 sp6 0 v=v(vm)+0.5*(-0.025)
bn6 sn6 0 v=v(vm)-0.5*(-0.025)
rp6 sp6 inp6 1k
rn6 sn6 inn6 1k
bp7 sp7 0 v=v(vm)+0.5*(0.025)
bn7 sn7 0 v=v(vm)-0.5*(0.025)
rp7 sp7 inp7 1k
rn7 sn7 inn7 1k

* Channels 0 to 7 and channel 0 again, 280 ns on and 40 ns off as at 50 MHz and dwell 14, through
* the level shifters. The last slot gives the change from channel 7 to channel 0 of a running scan.
ven0 en0 0 pwl(0 0 100n 0 100.1n {vddd} 380n {vddd} 380.1n 0 2660n 0 2660.1n {vddd} 2940n {vddd} 2940.1n 0)
ven1 en1 0 pwl(0 0 420n 0 420.1n {vddd} 700n {vddd} 700.1n 0)
ven2 en2 0 pwl(0 0 740n 0 740.1n {vddd} 1020n {vddd} 1020.1n 0)
ven3 en3 0 pwl(0 0 1060n 0 1060.1n {vddd} 1340n {vddd} 1340.1n 0)
ven4 en4 0 pwl(0 0 1380n 0 1380.1n {vddd} 1660n {vddd} 1660.1n 0)
ven5 en5 0 pwl(0 0 1700n 0 1700.1n {vddd} 1980n {vddd} 1980.1n 0)
ven6 en6 0 pwl(0 0 2020n 0 2020.1n {vddd} 2300n {vddd} 2300.1n 0)
ven7 en7 0 pwl(0 0 2340n 0 2340.1n {vddd} 2620n {vddd} 2620.1n 0)
xlev0 en0 enh0 vddd vdd 0 amux_level
xlev1 en1 enh1 vddd vdd 0 amux_level
xlev2 en2 enh2 vddd vdd 0 amux_level
xlev3 en3 enh3 vddd vdd 0 amux_level
xlev4 en4 enh4 vddd vdd 0 amux_level
xlev5 en5 enh5 vddd vdd 0 amux_level
xlev6 en6 enh6 vddd vdd 0 amux_level
xlev7 en7 enh7 vddd vdd 0 amux_level

* bus lines held at VM
vbusp vm iop 0
vbusn vm ion 0
xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ enh0 enh1 enh2 enh3 enh4 enh5 enh6 enh7 0 iop ion vm vl vh vdd 0 amux_array

* A 40 ns step limit with trtol=25 keeps VL and VH within 1 uV of a run in 1 ns steps, at a third
* of its time.
.options trtol=25
.save v(vl) v(vh)
.control
set wr_singlescale
set wr_vecnames
tran 1n 4.5u 0 40n
let line_low = v(vl)
let line_high = v(vh)
wrdata $inputdir/model_bias.txt line_low line_high
.endc
.end
