anode-mux supply current over two scan slots at dwell 14, synthesized sequencer on transistors
.include benches/fixture.sp
.include build/rtl/amux_sequencer_gates.cdl

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
vd0 d0 0 -0.175
vd1 d1 0 0.175
vd2 d2 0 -0.125
vd3 d3 0 0.125
vd4 d4 0 -0.075
vd5 d5 0 0.075
vd6 d6 0 -0.025
vd7 d7 0 0.025

* clock, reset and run through kit buffers on a bench rail of their own
* With 100 ps edges the run stopped at a clock edge (timestep too small in the clock buffer) once the
* array's extraction changed, so the sources have 200 ps edges.
vdrive drive 0 {vddd}
vclock clock_source 0 pulse(0 {vddd} 10n 200p 200p 9.8n 20n)
vreset reset_source 0 pwl(0 0 25n 0 25.2n {vddd})
vrun run_source 0 pwl(0 0 65n 0 65.2n {vddd})
xclock clk clock_source drive 0 sg13g2_buf_2
xreset rst_n reset_source drive 0 sg13g2_buf_2
xrun run run_source drive 0 sg13g2_buf_2

* sequencer on VDDD, mask 8'h03, dwell 14
* Two slots of the product's dwell, 640 ns, keep this gate-level run near 0.8 us. The mean is taken
* from one rise of EN0 to the next, so the window holds two whole slots, gaps included.
xsequencer chan0 chan1 chan2 clk
+ 0 vddd vddd vddd 0 0 0 0
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ vddd vddd 0 0 0 0 0 0
+ rst_n run sample vddd 0 amux_sequencer_gates
xbuffer0 en0 seq0 vddd 0 sg13g2_buf_2
xbuffer1 en1 seq1 vddd 0 sg13g2_buf_2
xbuffer2 en2 seq2 vddd 0 sg13g2_buf_2
xbuffer3 en3 seq3 vddd 0 sg13g2_buf_2
xbuffer4 en4 seq4 vddd 0 sg13g2_buf_2
xbuffer5 en5 seq5 vddd 0 sg13g2_buf_2
xbuffer6 en6 seq6 vddd 0 sg13g2_buf_2
xbuffer7 en7 seq7 vddd 0 sg13g2_buf_2

.save v(vdd) i(vdd) i(vddd) v(xfix.xdut.enh0)
.control
tran 0.2n 0.78u 0 2n

* A failed measure keeps its old value, so each is preset out of range.
let half = v(vdd)[0]/2
let first_on = -1
let second_on = -1
meas tran first_on when v(xfix.xdut.enh0)=$&half rise=1
meas tran second_on when v(xfix.xdut.enh0)=$&half rise=2
let period = second_on - first_on
if first_on > 70n and abs(period - 640n) < 5n
  meas tran analog avg i(vdd) from=$&first_on to=$&second_on
  meas tran core avg i(vddd) from=$&first_on to=$&second_on
  let idd_ma = -1e3 * (analog + core)
  let core_ua = -1e6 * core
  print idd_ma core_ua
else
  echo two slots not found
end
.endc
.end
