* anode-mux top level
.subckt anode_mux INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 PD OUTP OUTN VM IBIAS VDD VDDD VSS

* power-down, high for off
xlevpd PD PDH VDDD VDD VSS amux_level

xbias IBIAS VL VH VHT VM PDH VDD VSS amux_bias

* enables up to 3.3 V
xlev0 EN0 ENH0 VDDD VDD VSS amux_level
xlev1 EN1 ENH1 VDDD VDD VSS amux_level
xlev2 EN2 ENH2 VDDD VDD VSS amux_level
xlev3 EN3 ENH3 VDDD VDD VSS amux_level
xlev4 EN4 ENH4 VDDD VDD VSS amux_level
xlev5 EN5 ENH5 VDDD VDD VSS amux_level
xlev6 EN6 ENH6 VDDD VDD VSS amux_level
xlev7 EN7 ENH7 VDDD VDD VSS amux_level

xarray INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ ENH0 ENH1 ENH2 ENH3 ENH4 ENH5 ENH6 ENH7 PDH IOP ION VM VL VH VDD VSS amux_array

* bus receivers
xtiap IOP OUTP OUTP VM VHT PDH VDD VSS amux_tia
xtian ION OUTN OUTN VM VHT PDH VDD VSS amux_tia

.ends anode_mux
