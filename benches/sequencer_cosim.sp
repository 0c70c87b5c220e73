* amux_sequencer RTL in Icarus through d_cosim, for the whole-circuit benches
* d_cosim opens build/rtl/amux_sequencer.vvp when the run starts, relative to the working folder,
* so each deck moves to $ROOT before its run and writes its data to $inputdir, the run folder.

* Logic levels in (run, reset, mask and dwell), the clock rate set by RATE: 1 V gives 50 MHz and
* 0 V gives 10 MHz. Enables out through kit buffers on VDDD.
* d_osc keeps its phase when RATE moves, so the cycle in which it moves lasts between 20 and 100 ns.
.subckt amux_scan_clocked RUN RST_N M0 M1 M2 M3 M4 M5 M6 M7 W0 W1 W2 W3 W4 W5 W6 W7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 SAMPLE RATE VDDD VSS

* 10 to 50 MHz clock in the digital domain
aclock RATE clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[10meg 50meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p

ainputs [RUN RST_N M7 M6 M5 M4 M3 M2 M1 M0 W7 W6 W5 W4 W3 W2 W1 W0]
+ [run_d reset_d mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ dwell7 dwell6 dwell5 dwell4 dwell3 dwell2 dwell1 dwell0] levels_in
.model levels_in adc_bridge in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p

adut [clk reset_d run_d mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0
+ dwell7 dwell6 dwell5 dwell4 dwell3 dwell2 dwell1 dwell0]
+ [e7 e6 e5 e4 e3 e2 e1 e0 c2 c1 c0 s] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/amux_sequencer.vvp"]

aoutputs [e0 e1 e2 e3 e4 e5 e6 e7 s] [a0 a1 a2 a3 a4 a5 a6 a7 SAMPLE] levels_out
.model levels_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p

xbuffer0 EN0 a0 VDDD VSS sg13g2_buf_2
xbuffer1 EN1 a1 VDDD VSS sg13g2_buf_2
xbuffer2 EN2 a2 VDDD VSS sg13g2_buf_2
xbuffer3 EN3 a3 VDDD VSS sg13g2_buf_2
xbuffer4 EN4 a4 VDDD VSS sg13g2_buf_2
xbuffer5 EN5 a5 VDDD VSS sg13g2_buf_2
xbuffer6 EN6 a6 VDDD VSS sg13g2_buf_2
xbuffer7 EN7 a7 VDDD VSS sg13g2_buf_2
.ends amux_scan_clocked

.subckt amux_scan RUN RST_N M0 M1 M2 M3 M4 M5 M6 M7 W0 W1 W2 W3 W4 W5 W6 W7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 SAMPLE VDDD VSS

* 50 MHz
vrate rate VSS 1
xclocked RUN RST_N M0 M1 M2 M3 M4 M5 M6 M7 W0 W1 W2 W3 W4 W5 W6 W7
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 SAMPLE rate VDDD VSS amux_scan_clocked
.ends amux_scan
