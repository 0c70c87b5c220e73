anode-mux three scan frames of all eight channels at dwell 14, with the tail gate lines
.include benches/fixture.sp
.include benches/sequencer_cosim.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture

* consecutive channels at opposite ends of the range
vd0 d0 0 -0.175
vd1 d1 0 0.175
vd2 d2 0 -0.125
vd3 d3 0 0.125
vd4 d4 0 -0.075
vd5 d5 0 0.075
vd6 d6 0 -0.025
vd7 d7 0 0.025

* mask 8'hff, dwell 14
vreset rst_n 0 pwl(0 0 100n 0 101n {vddd})
vrun run 0 pwl(0 0 100n 0 101n {vddd})
xscan run rst_n vddd vddd vddd vddd vddd vddd vddd vddd 0 vddd vddd vddd 0 0 0 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample vddd 0 amux_scan

.save v(outp) v(outn) v(sample) v(xfix.xdut.vl) v(xfix.xdut.vh)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 7.85u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let strobe = v(sample)
let vl = v(xfix.xdut.vl)
let vh = v(xfix.xdut.vh)
wrdata $inputdir/scan_frames.txt vout strobe vl vh
.endc
.end
