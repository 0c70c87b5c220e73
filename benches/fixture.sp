* anode-mux bench fixture
.include spice/amux_array.sp
.include spice/anode_mux.sp
.include benches/amux_fixture.sp
