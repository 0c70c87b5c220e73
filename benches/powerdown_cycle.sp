anode-mux power-down entered from a running channel overloaded at 0.8 V, then wake-up at positive full scale
.include spice/amux_array.sp
.include spice/anode_mux.sp

* VDD ramps over the first 2 us and VDDD over the next 2 us with PD low and the bench current on.
* Channel 0 is enabled at 4.2 us, overloaded, and PD rises at 5 us with the channel still on. The input
* moves to positive full scale at 7.9 us, and PD falls at 8 us as in benches/powerdown.sp.
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u 0 4u {vddd})
vsystem system 0 {vdd}
ibias system ibias 10u
vpd pd 0 pwl(0 0 5u 0 5.001u {vddd} 8u {vddd} 8.001u 0)

* channel 0 overloaded, then at positive full scale, the others at zero, each through 1 kOhm
vd0 d0 0 pwl(0 0.8 7.9u 0.8 7.901u 0.2)
b0p s0p 0 v=v(vm)+0.5*v(d0)
b0n s0n 0 v=v(vm)-0.5*v(d0)
rs0p s0p inp0 1k
rs0n s0n inn0 1k
rsvm svm vm 1k
rs1p svm inp1 1k
rs1n svm inn1 1k
rs2p svm inp2 1k
rs2n svm inn2 1k
rs3p svm inp3 1k
rs3n svm inn3 1k
rs4p svm inp4 1k
rs4n svm inn4 1k
rs5p svm inp5 1k
rs5n svm inn5 1k
rs6p svm inp6 1k
rs6n svm inn6 1k
rs7p svm inp7 1k
rs7n svm inn7 1k

* enables from kit buffers on VDDD, channel 0 on through the sleep
ven0 a0 0 pwl(0 0 4.2u 0 4.201u {vddd})
xbuffer0 en0 a0 vddd 0 sg13g2_buf_2
xbuffer1 en1 0 vddd 0 sg13g2_buf_2
xbuffer2 en2 0 vddd 0 sg13g2_buf_2
xbuffer3 en3 0 vddd 0 sg13g2_buf_2
xbuffer4 en4 0 vddd 0 sg13g2_buf_2
xbuffer5 en5 0 vddd 0 sg13g2_buf_2
xbuffer6 en6 0 vddd 0 sg13g2_buf_2
xbuffer7 en7 0 vddd 0 sg13g2_buf_2

cloadp outp 0 10p
cloadn outn 0 10p
xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ en0 en1 en2 en3 en4 en5 en6 en7 pd outp outn vm ibias vdd vddd 0 anode_mux

.save v(outp) v(outn) v(vm) v(ibias) v(xdut.vl) v(xdut.vh) v(xdut.vht) v(xdut.pdh) i(vdd) i(vddd)
+ v(xdut.enh0) v(xdut.enh1) v(xdut.enh2) v(xdut.enh3) v(xdut.enh4) v(xdut.enh5) v(xdut.enh6) v(xdut.enh7)
.control
tran 10n 22u 0 10n uic
set wr_singlescale
set wr_vecnames
let vl = v(xdut.vl)
let vh = v(xdut.vh)
let vht = v(xdut.vht)
let pdh = v(xdut.pdh)
let outp = v(outp)
let outn = v(outn)
let vm = v(vm)
let ibias = v(ibias)
let idd = -i(vdd)
let iddd = -i(vddd)
let en0 = v(xdut.enh0)
let en1 = v(xdut.enh1)
let en2 = v(xdut.enh2)
let en3 = v(xdut.enh3)
let en4 = v(xdut.enh4)
let en5 = v(xdut.enh5)
let en6 = v(xdut.enh6)
let en7 = v(xdut.enh7)
wrdata $inputdir/powerdown_cycle.txt vl vh vht pdh vm outp outn ibias idd iddd en0 en1 en2 en3 en4 en5 en6 en7
.endc
.end
