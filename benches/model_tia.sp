anode-mux model: amux_tia alone, transimpedance and input-referred noise current

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vmbias 0 vdd 0 amux_bias
vmid vm 0 {vdd/2}

* bus current into the input, output as at the top level
iin 0 in dc 0 ac 1
xdut in out out vm vht 0 vdd 0 amux_tia
xload out 0 cap_cmim w=81.6u l=81.6u                    ; 10 pF, the ADC

.options reltol=1e-6 vntol=1e-9 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
dc iin -15u 15u 0.5u
let vout = v(out)
wrdata $inputdir/model_tia_dc.txt vout
noise v(out) iin dec 10 100 1meg
setplot noise1
wrdata $inputdir/model_tia_noise.txt inoise_spectrum
.endc
.end
