anode-mux recovery from an overloaded channel
.include benches/fixture.sp
.include benches/sequencer_cosim.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture

* channel 0 overloaded at 0.8 V, channel 1 at negative full scale
vd0 d0 0 0.8
vd1 d1 0 -0.2
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* mask 8'h03, dwell 14 for two rounds, then dwell 110
* Dwell is latched as each enable rises, so W5 and W6 switch between the second channel 1 slot
* and the long channel 0 slot.
vreset rst_n 0 pwl(0 0 100n 0 101n {vddd})
vrun run 0 pwl(0 0 100n 0 101n {vddd})
vlong long 0 pwl(0 0 1.25u 0 1.251u {vddd})
xscan run rst_n vddd vddd 0 0 0 0 0 0 0 vddd vddd vddd 0 long long 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample vddd 0 amux_scan

.save v(outp) v(outn) v(xfix.xdut.enh0) v(xfix.xdut.enh1) v(sample)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 5.85u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
let outp = v(outp)
let outn = v(outn)
let sample = v(sample)
wrdata $inputdir/overload.txt vout en0 en1 outp outn sample
.endc
.end
