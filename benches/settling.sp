anode-mux settling after a long idle, both ways, after stops of the scan, an overload, an empty mask and a 10 MHz clock
.include benches/fixture.sp
.include benches/sequencer_cosim.sp

* source resistance of every input leg, for sweeps with --at rsource=...
.param rsource=1k
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
+ rsource={rsource}

* channel 0 at negative and channel 1 at positive full scale
* Channel 1 is overloaded at 0.8 V for its slot before the 80 ns stop. Its input moves in the gaps
* on either side of that slot, while every enable is low.
vd0 d0 0 -0.2
vd1 d1 0 pwl(0 0.2 8530n 0.2 8531n 0.8 11370n 0.8 11371n 0.2)
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* schedule, mask 8'h03
* The run starts from the DC operating point with every enable low, the state that any long stop
* ends in, and run rises at 1 us. Inputs move 10 ns after a clock edge (edges every 20 ns at
* 50 MHz). Dwell is latched as each enable rises: WIDE gives 110 cycles (2.2 us), MID gives 26
* (520 ns) and neither gives 10. After a stop the scan starts again at channel 0, on the third edge
* that sees run high, and after the empty mask at the first edge that sees the mask again.
*
* | case | channel 1 on | channel 1 off by | channel 0 on |
* | idle | | run high at 1 us | 1060 ns |
* | rise and fall | 3300 ns | dwell | 5540 ns, to 7740 ns |
* | stop 20 ns | 7780 ns | run low at 7930 ns | 8000 ns |
* | overload, stop 80 ns | 8560 ns, dwell 110 | run low at 10710 ns | 10840 ns |
* | stop 240 ns | 11400 ns | run low at 11550 ns | 11840 ns |
* | stop 600 ns | 12400 ns | run low at 12550 ns | 13200 ns |
* | stop 2 us | 13760 ns | run low at 13910 ns | 15960 ns |
* | empty mask | 16520 ns | mask 0 from 16530 to 17110 ns | 17120 ns |
* | 10 MHz | 17680 ns | RATE low at 17870 ns | 18120 ns, to the end |
vreset rst_n 0 pwl(0 0 100n 0 101n {vddd})
vrun run 0 pwl(0 0 1u 0 1.001u {vddd}
+ 7930n {vddd} 7931n 0 7950n 0 7951n {vddd}
+ 10710n {vddd} 10711n 0 10790n 0 10791n {vddd}
+ 11550n {vddd} 11551n 0 11790n 0 11791n {vddd}
+ 12550n {vddd} 12551n 0 13150n 0 13151n {vddd}
+ 13910n {vddd} 13911n 0 15910n 0 15911n {vddd})
vmask mask 0 pwl(0 {vddd} 16530n {vddd} 16531n 0 17110n 0 17111n {vddd})
vwide wide 0 pwl(0 {vddd} 7590n {vddd} 7591n 0
+ 8070n 0 8071n {vddd} 8570n {vddd} 8571n 0)
vmid mid 0 pwl(0 0
+ 7790n 0 7791n {vddd} 8010n {vddd} 8011n 0
+ 8570n 0 8571n {vddd} 10850n {vddd} 10851n 0
+ 11410n 0 11411n {vddd} 11850n {vddd} 11851n 0
+ 12410n 0 12411n {vddd} 13210n {vddd} 13211n 0
+ 13770n 0 13771n {vddd} 15970n {vddd} 15971n 0
+ 16530n 0 16531n {vddd} 17130n {vddd} 17131n 0
+ 17690n 0 17691n {vddd})
vrate rate 0 pwl(0 1 17870n 1 17871n 0)
xscan run rst_n mask mask 0 0 0 0 0 0 0 vddd wide vddd mid wide wide 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample rate vddd 0 amux_scan_clocked

.save v(outp) v(outn) v(xfix.xdut.enh0) v(xfix.xdut.enh1)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 18.7u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
wrdata $inputdir/settling.txt vout en0 en1
.endc
.end
