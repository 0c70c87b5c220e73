anode-mux charge drawn from the inputs at enable edges, channel 3 at zero and channel 4 at full scale
.include benches/fixture.sp

* source resistance of every input leg, for sweeps with --at rsource=...
.param rsource=1k
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
+ rsource={rsource}

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0.2
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* enables from kit buffers on VDDD, with the sequencer's 100 ps edges at their inputs
* Each channel is on for 1.2 us and off for 1.2 us, so every edge has its inputs to itself for 1 us,
* where a scan would bring the next edge after 40 ns. Channel 0 is left out because its enable line
* runs beside VM in the array, and its edges kick VM, which every input follows through its source.
va3 a3 0 pwl(0 0 1u 0 1.0001u {vddd} 2.2u {vddd} 2.2001u 0)
va4 a4 0 pwl(0 0 3.4u 0 3.4001u {vddd} 4.6u {vddd} 4.6001u 0)
xbuffer0 en0 0 vddd 0 sg13g2_buf_2
xbuffer1 en1 0 vddd 0 sg13g2_buf_2
xbuffer2 en2 0 vddd 0 sg13g2_buf_2
xbuffer3 en3 a3 vddd 0 sg13g2_buf_2
xbuffer4 en4 a4 vddd 0 sg13g2_buf_2
xbuffer5 en5 0 vddd 0 sg13g2_buf_2
xbuffer6 en6 0 vddd 0 sg13g2_buf_2
xbuffer7 en7 0 vddd 0 sg13g2_buf_2

* The source resistance reaches the control section as a vector, without an operating point.
.csparam source_ohm = {rsource}

* The charge is a small difference of large swings inside the cell. At the project's reltol the charge
* returned at a fall no longer matches that drawn at the rise, so this run takes reltol 1e-6.
.options reltol=1e-6

.save v(xfix.s3p) v(xfix.s3n) v(xfix.inp3) v(xfix.inn3) v(xfix.s4p) v(xfix.s4n) v(xfix.inp4) v(xfix.inn4)
+ v(xfix.xdut.enh3) v(xfix.xdut.enh4)
.control
tran 0.1n 5.8u 0 2n
set wr_singlescale
set wr_vecnames
let inp3 = (v(xfix.s3p) - v(xfix.inp3))/source_ohm
let inn3 = (v(xfix.s3n) - v(xfix.inn3))/source_ohm
let inp4 = (v(xfix.s4p) - v(xfix.inp4))/source_ohm
let inn4 = (v(xfix.s4n) - v(xfix.inn4))/source_ohm
let en3 = v(xfix.xdut.enh3)
let en4 = v(xfix.xdut.enh4)
wrdata $inputdir/input_charge.txt inp3 inn3 inp4 inn4 en3 en4
.endc
.end
