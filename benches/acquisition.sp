anode-mux acquisition, the ADC's 10 pF sampling capacitor switched back on after a conversion
.include spice/amux_array.sp
.include spice/anode_mux.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 10u

* channel 3 at negative and channel 4 at positive full scale, the rest at VM
* Each leg is driven from VM through 1 kOhm, as in the fixture.
.param full_scale=0.2
b3p s3p 0 v=v(vm)-0.5*{full_scale}
b3n s3n 0 v=v(vm)+0.5*{full_scale}
b4p s4p 0 v=v(vm)+0.5*{full_scale}
b4n s4n 0 v=v(vm)-0.5*{full_scale}
rs0p vm inp0 1k
rs0n vm inn0 1k
rs1p vm inp1 1k
rs1n vm inn1 1k
rs2p vm inp2 1k
rs2n vm inn2 1k
rs3p s3p inp3 1k
rs3n s3n inn3 1k
rs4p s4p inp4 1k
rs4n s4n inn4 1k
rs5p vm inp5 1k
rs5n vm inn5 1k
rs6p vm inp6 1k
rs6n vm inn6 1k
rs7p vm inp7 1k
rs7n vm inn7 1k

* enables
* The run starts from the DC operating point with every enable low. Channel 3 is on from 50 to
* 470 ns, every enable is low for 40 ns, and channel 4 is on from 510 ns to the end.
ven3 en3 0 pwl(0 0 50n 0 50.1n {vddd} 470n {vddd} 470.1n 0)
ven4 en4 0 pwl(0 0 510n 0 510.1n {vddd})

xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ 0 0 0 en3 en4 0 0 0 0 outp outn vm ibias vdd vddd 0 anode_mux

* ADC input
* The 1 pF of the converting ADC stays on each output. The 10 pF sampling capacitors track channel 3
* until the hold at 450 ns, convert with their switches open, and are switched back on at 850 ns,
* 340 ns after channel 4's enable edge, so channel 4 has settled by then.
.param rswitch=50
cconvp outp 0 1p
cconvn outn 0 1p
vtrack track 0 pwl(0 1 450n 1 450.1n 0 850n 0 850.1n 1)
ssamplep outp holdp track 0 adcswitch
ssamplen outn holdn track 0 adcswitch
csamplep holdp 0 10p
csamplen holdn 0 10p
.model adcswitch sw vt=0.5 vh=0 ron={rswitch} roff=1e12

.save v(outp) v(outn) v(holdp) v(holdn) v(track) v(xdut.enh4)
.control
tran 0.1n 1150n 0 0.5n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let vhold = v(holdp) - v(holdn)
let track = v(track)
let en4 = v(xdut.enh4)
wrdata $inputdir/acquisition.txt vout vhold track en4
.endc
.end
