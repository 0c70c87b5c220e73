anode-mux settling between full-scale channels, after a long idle and both ways
.include benches/fixture.sp
.include benches/sequencer_cosim.sp

* source resistance of every input leg, for sweeps with --at rsource=...
.param rsource=1k
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
+ rsource={rsource}

* channel 0 at negative and channel 1 at positive full scale
vd0 d0 0 -0.2
vd1 d1 0 0.2
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* run low for 1 us, then scan mask 8'h03 with dwell 110 (2.2 us)
* The run starts from the DC operating point with every enable low, the state that any long stop ends
* in, so the first channel shows settling after a long idle without simulating one.
vreset rst_n 0 pwl(0 0 100n 0 101n {vddd})
vrun run 0 pwl(0 0 1u 0 1.001u {vddd})
xscan run rst_n vddd vddd 0 0 0 0 0 0 0 vddd vddd vddd 0 vddd vddd 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample vddd 0 amux_scan

.save v(outp) v(outn) v(xfix.xdut.enh0) v(xfix.xdut.enh1) v(xfix.xdut.vl) v(xfix.xdut.vh)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 7.7u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
let vl = v(xfix.xdut.vl)
let vh = v(xfix.xdut.vh)
wrdata $inputdir/settling.txt vout en0 en1 vl vh
.endc
.end
