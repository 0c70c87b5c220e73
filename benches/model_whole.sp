anode-mux model: the whole circuit's transfer of each channel, for comparison with the model
.include spice/anode_mux.sp
.include benches/amux_fixture.sp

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

* tolerances, solver and start as in the mismatch bench
.options reltol=1e-6 vntol=1e-9 gmin=1e-15 klu
.nodeset v(vm)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.control
set wr_singlescale
set wr_vecnames
op
let high = v(vddd)
set level = $&high
foreach index 0 1 2 3 4 5 6 7
  alter ven{$index} dc = $level
  dc vdin -0.2 0.2 0.01
  let vout = v(outp) - v(outn)
  wrdata $inputdir/model_whole_{$index}.txt vout
  alter ven{$index} dc = 0
end
.endc
.end
