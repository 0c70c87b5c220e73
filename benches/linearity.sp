anode-mux linearity, channel 3 swept over the input range
.include benches/fixture.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* input common mode off VM, for sweeps with --at cm=...
.param cm=0
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture cm={cm}

* channel 3 selected, the others idle at the common mode
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 {vddd}
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

* With the default gmin the first point of a sweep on the extracted array came out 0.6 uA off on
* the bus, while the same point reached from its neighbour did not.
.options reltol=1e-6 vntol=1e-9 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc vd3 -0.2 0.2 0.005
let vout = v(outp) - v(outn)
wrdata linearity.txt vout
.endc
.end
