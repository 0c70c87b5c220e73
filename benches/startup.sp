anode-mux start-up, VDD ahead of VDDD, enables held low as by the sequencer in reset
.include benches/fixture.sp

* VDD ramps over the first 2 us, VDDD over the next 2 us
vdd vdd 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u 0 4u {vddd})
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* enables from kit buffers on VDDD, their inputs low
* The sequencer in reset drives every enable low, which the Icarus reset test proves, so its outputs are
* taken as 0 V here. Without its clock events the step need not stay under 1 ns.
xbuffer0 en0 0 vddd 0 sg13g2_buf_2
xbuffer1 en1 0 vddd 0 sg13g2_buf_2
xbuffer2 en2 0 vddd 0 sg13g2_buf_2
xbuffer3 en3 0 vddd 0 sg13g2_buf_2
xbuffer4 en4 0 vddd 0 sg13g2_buf_2
xbuffer5 en5 0 vddd 0 sg13g2_buf_2
xbuffer6 en6 0 vddd 0 sg13g2_buf_2
xbuffer7 en7 0 vddd 0 sg13g2_buf_2

.save v(outp) v(outn) v(vm) v(xfix.xdut.vl) v(xfix.xdut.vh)
+ v(xfix.xdut.enh0) v(xfix.xdut.enh1) v(xfix.xdut.enh2) v(xfix.xdut.enh3)
+ v(xfix.xdut.enh4) v(xfix.xdut.enh5) v(xfix.xdut.enh6) v(xfix.xdut.enh7)
.control
tran 5n 25u 0 5n uic
set wr_singlescale
set wr_vecnames
let vl = v(xfix.xdut.vl)
let vh = v(xfix.xdut.vh)
let outp = v(outp)
let outn = v(outn)
let vm = v(vm)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
let en2 = v(xfix.xdut.enh2)
let en3 = v(xfix.xdut.enh3)
let en4 = v(xfix.xdut.enh4)
let en5 = v(xfix.xdut.enh5)
let en6 = v(xfix.xdut.enh6)
let en7 = v(xfix.xdut.enh7)
wrdata $inputdir/startup.txt vl vh vm outp outn en0 en1 en2 en3 en4 en5 en6 en7
.endc
.end
