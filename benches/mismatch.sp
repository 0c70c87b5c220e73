anode-mux channel gain and offset under mismatch, three DC points a channel
.include benches/fixture.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix din din din din din din din din en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
vdin din 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

* With the default gmin the first point of a sweep on the extracted array came out 0.6 uA off on
* the bus, while the same point reached from its neighbour did not.
* KLU takes the searches from scratch in about 60% of the time, with the same results to 1 nV. Decks
* with .noise must not use it.
.options reltol=1e-6 vntol=1e-9 gmin=1e-15 klu

* Under mismatch the DC point with a channel on was not always found from scratch, so the outputs,
* VM and the bus start at mid-rail.
.nodeset v(vm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(xfix.xdut.iop)={vdd/2} v(xfix.xdut.ion)={vdd/2}
* The enable level reaches the control section as a vector. Reading it from an operating point
* would cost one more search from scratch.
.csparam vddd_level = {vddd}
.control
set wr_singlescale
set wr_vecnames
let high = vddd_level
set level = $&high
foreach index 0 1 2 3 4 5 6 7
  alter ven{$index} dc = $level
  dc vdin -0.15 0.15 0.15
  let vout = v(outp) - v(outn)
  wrdata mismatch_{$index}.txt vout
  alter ven{$index} dc = 0
end
.endc
.end
