* anode-mux sources and loads around the top level
* Each channel's front end drives VM +/- D/2 through rsource (1 kOhm unless set). The ADC loads each
* output with 10 pF.
.subckt amux_fixture D0 D1 D2 D3 D4 D5 D6 D7 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 OUTP OUTN VM VDD VDDD VSS cm=0 rsource=1k
b0p S0P VSS v=v(VM)+{cm}+0.5*v(D0,VSS)
b0n S0N VSS v=v(VM)+{cm}-0.5*v(D0,VSS)
b1p S1P VSS v=v(VM)+{cm}+0.5*v(D1,VSS)
b1n S1N VSS v=v(VM)+{cm}-0.5*v(D1,VSS)
b2p S2P VSS v=v(VM)+{cm}+0.5*v(D2,VSS)
b2n S2N VSS v=v(VM)+{cm}-0.5*v(D2,VSS)
b3p S3P VSS v=v(VM)+{cm}+0.5*v(D3,VSS)
b3n S3N VSS v=v(VM)+{cm}-0.5*v(D3,VSS)
b4p S4P VSS v=v(VM)+{cm}+0.5*v(D4,VSS)
b4n S4N VSS v=v(VM)+{cm}-0.5*v(D4,VSS)
b5p S5P VSS v=v(VM)+{cm}+0.5*v(D5,VSS)
b5n S5N VSS v=v(VM)+{cm}-0.5*v(D5,VSS)
b6p S6P VSS v=v(VM)+{cm}+0.5*v(D6,VSS)
b6n S6N VSS v=v(VM)+{cm}-0.5*v(D6,VSS)
b7p S7P VSS v=v(VM)+{cm}+0.5*v(D7,VSS)
b7n S7N VSS v=v(VM)+{cm}-0.5*v(D7,VSS)
rs0p S0P INP0 {rsource}
rs0n S0N INN0 {rsource}
rs1p S1P INP1 {rsource}
rs1n S1N INN1 {rsource}
rs2p S2P INP2 {rsource}
rs2n S2N INN2 {rsource}
rs3p S3P INP3 {rsource}
rs3n S3N INN3 {rsource}
rs4p S4P INP4 {rsource}
rs4n S4N INN4 {rsource}
rs5p S5P INP5 {rsource}
rs5n S5N INN5 {rsource}
rs6p S6P INP6 {rsource}
rs6n S6N INN6 {rsource}
rs7p S7P INP7 {rsource}
rs7n S7N INN7 {rsource}
ibias VDD IBIAS 10u
cloadp OUTP VSS 10p
cloadn OUTN VSS 10p
xdut INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 VSS OUTP OUTN VM IBIAS VDD VDDD VSS anode_mux
.ends amux_fixture
