* anode-mux eight-channel array on the current bus
.subckt amux_array INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 INP4 INN4 INP5 INN5 INP6 INN6 INP7 INN7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 PD IOP ION VM VL VH VDD VSS

* channels
xch0 INP0 INN0 IOP ION EN0 VL VH VDD VSS amux_channel
xch1 INP1 INN1 IOP ION EN1 VL VH VDD VSS amux_channel
xch2 INP2 INN2 IOP ION EN2 VL VH VDD VSS amux_channel
xch3 INP3 INN3 IOP ION EN3 VL VH VDD VSS amux_channel
xch4 INP4 INN4 IOP ION EN4 VL VH VDD VSS amux_channel
xch5 INP5 INN5 IOP ION EN5 VL VH VDD VSS amux_channel
xch6 INP6 INN6 IOP ION EN6 VL VH VDD VSS amux_channel
xch7 INP7 INN7 IOP ION EN7 VL VH VDD VSS amux_channel

* idle tails
* With no channel on, a spare tail set conducts, so the tails that a channel turns on are matched
* by tails turning off. Without it the first channel after an idle kicks VL and VH by about 10 mV,
* and the gain takes over 1 us to recover.
xidle EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 PD VM VL VH VDD VSS amux_idle

.ends amux_array
