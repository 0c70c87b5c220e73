anode-mux recovery from an overloaded channel across a stop of the scan and in a plain scan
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

* dwell 110 (2.2 us) in every slot, 50 MHz, clock edges every 20 ns
* A restart begins at the lowest channel in the mask, so the mask holds channel 1 alone across each
* stop and channel 0 alone across the end of each channel 1 slot, and 8'h03 from 9370 ns for the plain
* scan. Run falls 10 ns before the edge that ends the channel 0 slot anyway, so every overloaded slot
* lasts exactly 2.2 us.
*
* | case | channel 0 on | run low | channel 1 on | break |
* | stop 80 ns | 80 ns | 2270 to 2350 ns | 2400 ns | 120 ns |
* | stop 240 ns | 4640 ns | 6830 to 7070 ns | 7120 ns | 280 ns |
* | scan | 9360 ns | never | 11600 ns, to the end | 40 ns |
vreset rst_n 0 pwl(0 0 10n 0 11n {vddd})
vrun run 0 pwl(0 0 30n 0 31n {vddd}
+ 2270n {vddd} 2271n 0 2350n 0 2351n {vddd}
+ 6830n {vddd} 6831n 0 7070n 0 7071n {vddd})
vmask1 mask1 0 pwl(0 0
+ 2290n 0 2291n {vddd} 2410n {vddd} 2411n 0
+ 6850n 0 6851n {vddd} 7130n {vddd} 7131n 0
+ 9370n 0 9371n {vddd})
vmask0 mask0 0 pwl(0 {vddd}
+ 2290n {vddd} 2291n 0 2410n 0 2411n {vddd}
+ 6850n {vddd} 6851n 0 7130n 0 7131n {vddd})
xscan run rst_n mask0 mask1 0 0 0 0 0 0 0 vddd vddd vddd 0 vddd vddd 0
+ en0 en1 en2 en3 en4 en5 en6 en7 sample vddd 0 amux_scan

.save v(outp) v(outn) v(vm) v(xfix.xdut.enh0) v(xfix.xdut.enh1) v(xfix.xdut.vl)
.control
cd $ROOT
* d_cosim cannot roll back, so a step longer than 1 ns over an enable edge stalls the run
tran 0.2n 13.79u 0 1n
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let en0 = v(xfix.xdut.enh0)
let en1 = v(xfix.xdut.enh1)
let vm = v(vm)
let vl = v(xfix.xdut.vl)
wrdata $inputdir/overload_stop.txt vout en0 en1 vm vl
.endc
.end
