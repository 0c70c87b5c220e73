anode-mux output noise of channel 3 from 100 Hz to 1 GHz, the whole band that a sample sees
.include benches/fixture.sp

* The shunts let the DC search converge with the TIAs extracted, as in the noise bench.
.options rshunt=1e14

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 dc 0 ac 1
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

.control
noise v(outp,outn) vd3 dec 20 100 1g
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata $inputdir/noise_wide.txt onoise_spectrum inoise_spectrum
setplot noise2
let output_uvrms = onoise_total * 1e6
if output_uvrms > 0
  print output_uvrms
end
.endc
.end
