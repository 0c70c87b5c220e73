anode-mux model: both TIAs with the array's bus on their inputs, a full-scale current step

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vm 0 vdd 0 amux_bias

* channel 3 on at zero input, the others off
ven3 en3 0 {vdd}
xarray vm vm vm vm vm vm vm vm vm vm vm vm vm vm vm vm
+ 0 0 0 en3 0 0 0 0 0 iop ion vm vl vh vdd 0 amux_array

* A full-scale differential step is 12.5 uA on each bus line, here with 1 ns edges.
istepp 0 iop pwl(0 -12.5u 200n -12.5u 201n 12.5u)
istepn 0 ion pwl(0 12.5u 200n 12.5u 201n -12.5u)

xtiap iop outp outp vm vht 0 vdd 0 amux_tia
xtian ion outn outn vm vht 0 vdd 0 amux_tia
xloadp outp 0 cap_cmim w=81.6u l=81.6u                  ; 10 pF, the ADC
xloadn outn 0 cap_cmim w=81.6u l=81.6u                  ; 10 pF, the ADC

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 0.75u
let vout = v(outp) - v(outn)
wrdata $inputdir/model_step.txt vout
.endc
.end
