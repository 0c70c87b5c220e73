anode-mux settling of channel 0 after stops of the scan, an empty mask and a 10 MHz clock
.include benches/fixture.sp
.include benches/sequencer_cosim.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture

* channel 0 at positive and channel 1 at negative full scale
vd0 d0 0 0.2
vd1 d1 0 -0.2
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* mask 8'h03 at 50 MHz, clock edges every 20 ns
* Every input moves 10 ns after a clock edge. Channel 1 slots take dwell 10 and channel 0 slots
* dwell 26 (520 ns), so only dwell bit 4 changes, in the slot before. The first channel 0 slot, at
* 80 ns, takes dwell 10. After a stop channel 0 comes on at the third edge that sees run high, and
* after the empty mask at the first edge that sees the mask again.
*
* | case | channel 1 on | inputs | channel 0 on |
* | stop 20 ns | 320 ns | run low at 470 ns | 540 ns |
* | stop 80 ns | 1100 ns | run low at 1250 ns | 1380 ns |
* | stop 240 ns | 1940 ns | run low at 2090 ns | 2380 ns |
* | stop 600 ns | 2940 ns | run low at 3090 ns | 3740 ns |
* | stop 2 us | 4300 ns | run low at 4450 ns | 6500 ns |
* | empty mask | 7060 ns | mask 0 from 7070 to 7650 ns | 7660 ns |
* | 10 MHz | 8220 ns | RATE low at 8410 ns | 8660 ns, to the end |
vreset rst_n 0 pwl(0 0 10n 0 11n {vddd})
vrun run 0 pwl(0 0 30n 0 31n {vddd}
+ 470n {vddd} 471n 0 490n 0 491n {vddd}
+ 1250n {vddd} 1251n 0 1330n 0 1331n {vddd}
+ 2090n {vddd} 2091n 0 2330n 0 2331n {vddd}
+ 3090n {vddd} 3091n 0 3690n 0 3691n {vddd}
+ 4450n {vddd} 4451n 0 6450n 0 6451n {vddd})
vmask mask 0 pwl(0 {vddd} 7070n {vddd} 7071n 0 7650n 0 7651n {vddd})
vlong long 0 pwl(0 0
+ 330n 0 331n {vddd} 550n {vddd} 551n 0
+ 1110n 0 1111n {vddd} 1390n {vddd} 1391n 0
+ 1950n 0 1951n {vddd} 2390n {vddd} 2391n 0
+ 2950n 0 2951n {vddd} 3750n {vddd} 3751n 0
+ 4310n 0 4311n {vddd} 6510n {vddd} 6511n 0
+ 7070n 0 7071n {vddd} 7670n {vddd} 7671n 0
+ 8230n 0 8231n {vddd})
vrate rate 0 pwl(0 1 8410n 1 8411n 0)
xscan run rst_n mask mask 0 0 0 0 0 0 0 vddd 0 vddd long 0 0 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample rate vddd 0 amux_scan_clocked

.save v(outp) v(outn) v(xfix.xdut.enh0) v(xfix.xdut.enh1)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 10.91u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
wrdata $inputdir/restart.txt vout en0 en1
.endc
.end
