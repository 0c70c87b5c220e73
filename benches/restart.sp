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
* dwell 42 (840 ns), so only dwell bit 5 changes, in the slot before. The first channel 0 slot, at
* 80 ns, takes dwell 10. After a stop channel 0 comes on at the third edge that sees run high, and
* after the empty mask at the first edge that sees the mask again.
*
* | case | channel 1 on | inputs | channel 0 on |
* | stop 20 ns | 320 ns | run low at 470 ns | 540 ns |
* | stop 80 ns | 1420 ns | run low at 1570 ns | 1700 ns |
* | stop 240 ns | 2580 ns | run low at 2730 ns | 3020 ns |
* | stop 600 ns | 3900 ns | run low at 4050 ns | 4700 ns |
* | stop 2 us | 5580 ns | run low at 5730 ns | 7780 ns |
* | empty mask | 8660 ns | mask 0 from 8670 to 9850 ns | 9860 ns |
* | 10 MHz | 10740 ns | RATE low at 10930 ns | 11180 ns, to the end |
vreset rst_n 0 pwl(0 0 10n 0 11n {vddd})
vrun run 0 pwl(0 0 30n 0 31n {vddd}
+ 470n {vddd} 471n 0 490n 0 491n {vddd}
+ 1570n {vddd} 1571n 0 1650n 0 1651n {vddd}
+ 2730n {vddd} 2731n 0 2970n 0 2971n {vddd}
+ 4050n {vddd} 4051n 0 4650n 0 4651n {vddd}
+ 5730n {vddd} 5731n 0 7730n 0 7731n {vddd})
vmask mask 0 pwl(0 {vddd} 8670n {vddd} 8671n 0 9850n 0 9851n {vddd})
vlong long 0 pwl(0 0
+ 330n 0 331n {vddd} 550n {vddd} 551n 0
+ 1430n 0 1431n {vddd} 1710n {vddd} 1711n 0
+ 2590n 0 2591n {vddd} 3030n {vddd} 3031n 0
+ 3910n 0 3911n {vddd} 4710n {vddd} 4711n 0
+ 5590n 0 5591n {vddd} 7790n {vddd} 7791n 0
+ 8670n 0 8671n {vddd} 9870n {vddd} 9871n 0
+ 10750n 0 10751n {vddd})
vrate rate 0 pwl(0 1 10930n 1 10931n 0)
xscan run rst_n mask mask 0 0 0 0 0 0 0 vddd 0 vddd 0 long 0 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample rate vddd 0 amux_scan_clocked

.save v(outp) v(outn) v(xfix.xdut.enh0) v(xfix.xdut.enh1)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 13.43u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
wrdata $inputdir/restart.txt vout en0 en1
.endc
.end
