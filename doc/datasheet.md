# anode-mux datasheet

anode-mux is an eight-channel analog multiplexer for a wearable biopotential recorder on IHP SG13G2.
Each channel takes the differential output of its front-end amplifier, with the common mode at VM. The
enabled channel turns that voltage into a differential current on a shared bus, and two transimpedance
amplifiers (TIAs) turn the bus current back into a differential voltage around VM for the ADC. The gain
is about 5 V/V at typical, so the 400 mV input span becomes a 2 V differential output span. A scan
sequencer on the 1.2 V core rail steps the channels, and level shifters carry its enables to the 3.3 V
analog rail.

Because the channel is a voltage-to-current converter, the bus stays at the TIAs' virtual ground.
Switching channels only has to settle the TIA loops, not a large switched capacitance, so a new channel
settles to 0.1% in 83 ns at typical (settling bench, extracted array and TIAs, CI run). An off channel is taken off the bus by switches in its tails and drains, and draws no
current.

## Block diagram

```
 INP0/INN0 --1k--> +--------------+  IOP  +----------+
 ...               | amux_channel |======>| amux_tia |--> OUTP --10 pF
 INP7/INN7 --1k--> |  x8 (array)  |  ION  +----------+
                   |  + amux_idle |======>| amux_tia |--> OUTN --10 pF
                   +--------------+       +----------+
                     ^ EN0..EN7 (3.3 V)
 clk, rst_n --> amux_sequencer (1.2 V) --> en[7:0] --> amux_level x8
 IBIAS (10 uA) --> amux_bias --> VL, VH (array), VHT (TIAs), VM
 PD (1.2 V) --> amux_level --> PDH (bias, TIAs, idle set)
```

The 1 kOhm source resistance and the 10 pF loads are the bench's model of the front ends and the ADC.
Every figure below was simulated with them.

| Block | Contents |
|---|---|
| amux_bias | cascoded mirrors from IBIAS for the tail gates VL and VH, the TIA bias VHT, and VM from an rppd divider (0.500 VDD). The VL branch has a PMOS diode of its own, so the TIAs' output swings on VHT stay off the tail lines. In power-down every line is pulled to the rail that turns it off |
| amux_channel | complementary input pairs, one simple tail per input transistor, a CMOS transfer gate between the sources of each pair, tail and drain enable switches |
| amux_idle | a spare tail set, off the bus, that conducts whenever no enable is high (from about 5 ns after the last enable falls), so the bias lines carry the same tail charge through every break. PD is a ninth input of its enable NOR |
| amux_tia | two-stage Miller op-amp with Cc returned to the source of a cascode in the first-stage mirror, Rf = 40 kOhm (rppd) and Cf = 0.4 pF, and 2.5 pF on its VM input. It is stable with 1 to 20 pF on its output. An NMOS grounds OUT in power-down |
| amux_level | 1.2 V to 3.3 V level shifter that wakes with its output low, one for each enable and one for PD |
| amux_sequencer | one-hot scan with a two-cycle break before every channel |

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| INP0..7, INN0..7 | 3.3 V | in | channel inputs, common mode at VM, 400 mV differential span (+-200 mV) |
| EN0..7 | 1.2 V | in | channel enables, from the sequencer's en[7:0] |
| PD | 1.2 V | in | power-down, asserted high |
| OUTP, OUTN | 3.3 V | out | differential output around VM, for a 10 pF ADC input |
| VM | 3.3 V | out | mid-rail reference, also the common mode that the front ends must drive |
| IBIAS | 3.3 V | in | 10 uA bias current into a diode-connected NMOS |
| VDD | | supply | analog rail, 3.0 to 3.6 V |
| VDDD | | supply | core rail of the sequencer and the level shifters' input side, 1.08 to 1.32 V |
| VSS | | supply | common ground |

The sequencer's own ports are in the 1.2 V domain.

| Port | Direction | Function |
|---|---|---|
| clk | in | scan clock, 10 to 50 MHz |
| rst_n | in | asynchronous reset, asserted low, clears every output |
| run | in | scan while high; when low, every enable and the strobe go low at the next clock edge |
| mask[7:0] | in | channels in the scan, visited in ascending order |
| dwell[7:0] | in | clock cycles that each channel stays enabled, at least 2 |
| en[7:0] | out | one-hot channel enables, to EN0..7 |
| chan[2:0] | out | index of the enabled channel |
| sample | out | strobe for the ADC |

## Timing

Every channel is preceded by two clock cycles with all enables low, so the old channel is off before
the new one starts. The new channel's enable then stays high for dwell cycles. sample is high for the
second-to-last cycle of each dwell, and the ADC must hold on its falling edge, which comes dwell - 1
cycles after the enable rises.

| Event, cycles of clk after the new enable rises | dwell = 14 at 50 MHz |
|---|---|
| enable rises (0) | 0 ns |
| sample rises (dwell - 2) | 240 ns |
| ADC holds on sample's fall (dwell - 1) | 260 ns |
| enable falls (dwell) | 280 ns |
| next enable rises (dwell + 2) | 320 ns |

Dwell 14 is the smallest that meets the 250 ns settling time with a margin, so one slot takes 320 ns
and a full scan of eight channels 2.56 us (390.6 kHz per channel). The settling figure holds for clocks
from 10 to 50 MHz and after any stop of the scan. With every enable low, whether in the two-cycle break,
with run low or with an empty mask, the idle set keeps the bias lines loaded as a channel does, so the
length of the break does not matter. The settling bench shows this in one chained run: after a long
idle, for stops of 20 ns to 2 us, for an 80 ns stop right after a channel overloaded for 2.2 us, for a
400 ns empty mask and for the 200 ns break of a 10 MHz clock. benches/overload_stop.sp, outside CI,
adds a 240 ns stop and the plain 40 ns break after an overloaded channel, at tt only. Clocks below
10 MHz were not run, nor an overloaded channel followed by an empty mask or a 10 MHz break. The level shifters add 0.4 to
0.75 ns to a rising enable and 1.6 to 2.2 ns to a falling one (block bench level_flip over the
crossings, schematic). Settling is counted from the enable edge at the channel.

The sequencer needs nothing for power-down, because the system stops the clock. It holds run low (or
stops clk) and then asserts PD. After PD falls it must wait out the wake-up, 12.5 us at the worst
locked corner, before it raises run again, and the first sample that the ADC holds after that is valid.
A channel left enabled through the sleep settles with the bias lines, within the same 12.5 us.

The sequencer is synthesized on sg13g2_stdcell and placed and routed by the kit's stock OpenROAD flow
(flow/run_flow.sh, `make flow`) at 50 MHz with a 5% derate. The routed block has no violation, and
OpenSTA on its extracted parasitics reads a worst slack of 0.139 ns at the slow Liberty corner (1.08 V,
125 C) and 0.168 ns at the fast one (1.32 V, -40 C). Both are hold checks of the run input, with the
0.2 ns minimum input delay that the constraints assume. Setup slack is 13.4 ns at the slow corner.

## Electrical characteristics

Unless stated otherwise, the figures come from the clean-clone CI run of 2026-12-26, which runs every
bench of signoff/anode_mux.toml, signoff/amux_tia.toml and signoff/amux_bias.toml at the four locked corners: tt (3.3 V, 27 C),
ss_cold (ss, 3.0 V, -20 C, wcs passives), ss_hot (ss, 3.0 V, 85 C, wcs) and ff_hot (ff, 3.6 V, 85 C,
bcs). "Extracted" means the whole circuit with the array, both TIAs and the bias generator extracted
from their layouts (devices and wiring capacitance) and the level shifters on their schematics. The
crossings are the corners outside the lock that `make crossings` runs (doc/design_review.rst, section
Crossings).

| Parameter | Conditions | tt | Worst over the locked corners | Limit | Source |
|---|---|---|---|---|---|
| Differential gain | slope of the least-squares line over +-200 mV | 5.04 V/V | 4.15 (ss_hot) to 5.83 V/V (ss_cold) | none | extracted, CI |
| Gain over the crossings | | | 3.81 (ff_bcs_hot_lv) to 6.61 V/V (ff_wcs_cold) | none | extracted, `make crossings` |
| Gain over temperature | tt, 3.3 V, -20 to 85 C | -0.32 %/K on average | 5.90 V/V at -20 C, 4.21 V/V at 85 C | none | extracted, `make datasheet-plots` |
| Gain over supply | tt, 27 C | | 4.81 V/V at 3.0 V, 5.25 V/V at 3.6 V | none | extracted, linearity at tt with --at vdd=3.0,3.6 |
| Gain over input common mode | tt, common mode VM - 0.3 V and VM + 0.3 V | | 5.00 and 4.96 V/V | none | extracted, linearity at tt with --at cm=-0.3,0.3 |
| Nonlinearity | peak deviation from the line, % of the output span | 0.068% FS | 0.077% FS (ss_cold) | 1% FS | extracted, CI |
| Nonlinearity over the crossings | | | 0.102% FS (ff_wcs_cold) | 1% FS | extracted, `make crossings` |
| Gain mismatch, sigma | 16 mismatch samples, untrimmed | 0.125% | 0.125% (tt) | 1.5% (stretch 0.5%) | extracted, CI |
| Input offset, sigma | same samples | 1.62 mV | 1.62 mV (tt) | 4 mV | extracted, CI |
| Settling to 0.1% | full-scale channel to full-scale channel, from the enable edge | 82.5 ns | 107 ns (ss_cold) | 250 ns | extracted, CI |
| Settling after idle | first channel after a long idle (from the idle operating point) | 89 ns | 115 ns (ss_cold) | 250 ns | extracted, CI |
| Settling after a stop | run low for 20 ns to 2 us, run low for 80 ns after a channel overloaded for 2.2 us, or the mask empty for 400 ns, then a full-scale channel | 92 ns | 116 ns (ss_cold) | 250 ns | extracted, CI (settling) |
| Settling at 10 MHz | full-scale channel after the 200 ns break of a 10 MHz scan | 90 ns | 116 ns (ss_cold) | 250 ns | extracted, CI (settling) |
| Overload recovery to 0.1% | after a channel at 0.8 V differential for 2.2 us, 40 ns break | 71 ns | 101 ns (ss_cold) | 250 ns | extracted, CI |
| Overload, then a stop | the same overload, then an 80 ns or 240 ns stop or the plain 40 ns break, 0.1% of the step | 92.5 / 91.5 / 83.7 ns | | 250 ns | extracted, `signoff sim signoff/anode_mux.toml overload_stop --corner tt` |
| Error at the ADC's hold after overload | dwell 14, 50 MHz, the channel before at 0.8 V, % of the full-scale span | 0.0009% | 0.0031% (ss_cold) | 0.1% | extracted, CI |
| Output in overload | channel at 0.8 V differential | 3.29 V / 6 mV | 0.20 V from VDD and 0.23 V from VSS at ff_hot, within 14 mV of the rails elsewhere | none | extracted, CI |
| Crosstalk | full-scale step on an unselected channel, 250 ns after | 0.000011% FS | 0.000020% FS (ss_cold) | 0.1% FS | extracted, CI |
| Input noise | 100 Hz to 10 kHz, .noise estimate | 10.51 uVrms | 12.96 uVrms (ss_hot) | 10 uVrms (stretch, unmet) | extracted, CI |
| Supply current | 3.3 V and 1.2 V rails with the bench current, mean over two scan slots | 1.297 mA | | 2 mA at tt | extracted, CI |
| Supply current, still | 3.3 V rail, every enable low / one channel on | 1.299 / 1.252 mA | 1.336 / 1.289 mA (ff_hot) | none | extracted, CI (idle_supply) |
| Start-up | both rails ramped from zero, VH, VL, VM and both outputs within 1% | 8.19 us | 9.29 us (ss_hot) | 20 us | extracted, CI |
| Bias generator start-up | the bias generator alone, its lines loaded by the gates they feed, every line within 1% | 7.10 us | 8.01 us (ss_hot) | 20 us | extracted bias generator, CI (signoff/amux_bias.toml) |
| TIA phase margin, 10 pF | channel on at zero / at full scale / every enable low, worse of common and differential mode | 82.6 / 82.6 / 83.0 deg | 78.8 / 78.7 / 79.2 deg (ff_hot) | 60 deg | extracted, CI |
| TIA phase margin, 1 pF and 20 pF | every state and both modes | 87.6 and 76.0 deg | 85.0 and 69.5 deg (ff_hot) | 60 deg | extracted, CI |
| TIA phase margin over the crossings | 10 / 1 / 20 pF | | 78.6 / 85.0 / 69.4 deg (ff_bcs_hot_lv) | 60 deg | extracted, `make crossings` |
| TIA phase margin, one TIA alone | 10 pF, the array's bus and twice it, zero and full-scale bus current (tia_stability) | 79.7 deg | 77.1 deg (ff_hot) | 60 deg | extracted TIA, CI (signoff/amux_tia.toml) |
| Loop crossover | channel on, 10 pF, common / differential mode | 40.7 / 33.9 MHz | | none | extracted, CI |

The gain follows the on-resistance of the transfer gates and Rf. It falls at hot, because the mobility
falls, and rises with VDD, because the gates of the transfer gates sit at the rails. No row bounds the
absolute gain. Matching and linearity are held, and a per-channel gain trim is left to the system.

Noise is an estimate from .noise of the selected channel through the whole signal path. ngspice has
no periodic noise analysis, so the noise that the scan folds into each sample is estimated by the model
below. The flicker noise of the tails dominates in the 100 Hz to 10 kHz band.

The TIAs have no clamps. A channel overloaded beyond the 400 mV span drives both outputs to within
about 15 mV of the rails (0.2 V at ff_hot), and the next channel recovers in 100 ns at worst. The
ADC must not rely on the outputs staying inside the 2 V span in overload.

![Transfer curve and deviation from the line](transfer.png)

![Settling between full-scale channels](settling.png)

![Input-referred noise density](noise.png)

![Gain over temperature](gain_temperature.png)

These four pictures are generated by doc/plot_datasheet.py from the runs of `make datasheet-plots`
(linearity at the four corners and over temperature at tt, settling and noise at tt). Each names its runs
in its footer. They all come from whole-circuit simulations with the array, the TIAs and the bias generator
extracted.

## Driving the inputs and loading the outputs

Each enable edge moves the gates, sources and switches of the channel's input pairs, and the front
end must supply or take back that charge. The table gives the charge drawn from each input through its
1 kOhm source resistor, integrated from 20 ns before the enable's edge at the cell to 1 us after it,
for channel 3 at zero input and channel 4 at positive full scale. The fall returns the same charge
within 0.04 fC. The current peaks at 44 to 59 uA and falls below 20 nA within about 20 ns. INN draws
about 3 fC more than INP at zero input, because it runs closer to the channel's ENB line in the
layout (1.34 fF against 0.28 fF).

| Charge at the enable's rise | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| INP, zero input | 26.7 fC | 15.2 fC | 20.1 fC | 39.9 fC |
| INN, zero input | 30.0 fC | 18.3 fC | 23.1 fC | 43.4 fC |
| INP, +200 mV | 11.6 fC | 1.0 fC | 5.8 fC | 23.8 fC |
| INN, +200 mV | 45.2 fC | 32.6 fC | 37.6 fC | 59.6 fC |
| peak current | 46.9 uA | 51.1 uA | 44.3 uA | 58.9 uA |

These come from `make interface` (benches/input_charge.sp, whole circuit with the extracted array, TIAs
and bias generator). Negative full scale was not run, and neither was the charge inside a running scan.

A front end with more source resistance charges that input capacitance more slowly. With the same
resistance in every input leg, the settling bench still meets 250 ns in every case of its chain with
250 kOhm (228.0 ns at worst, ss_cold, restart after the overload) and misses with 280 kOhm (250.9 ns
there), at tt, ss_cold and ss_hot (the runs of `make interface`, whole circuit with the extracted array
and TIAs; ff_hot was not run, and it settles fastest at 1 kOhm). The largest source resistance for the
settling figure is therefore 250 kOhm. In practice noise bounds it first, because the thermal noise of two 250 kOhm
legs alone is about 9.1 uVrms from 100 Hz to 10 kHz (hand calculation).

The outputs are specified for 1 to 20 pF each. A SAR ADC loads them with its sampling capacitor while it
tracks (10 pF in every bench) and with only its wiring and switches while it converts, and the TIA
loops keep at least 60 degrees over that range in every state (stability bench, table below).

### Acquisition time

A SAR ADC opens its sampling switch to convert and closes it again with the last sample still on its
10 pF. The outputs must then pull that charge to the new channel's value before the hold. The
acquisition bench (benches/acquisition.sp) keeps 1 pF on each output, the ADC's load while it converts,
and switches a 10 pF capacitor back onto each output through 50 Ohm. The capacitors hold the outputs of
channel 3 at negative full scale, and channel 4 at positive full scale has settled with 1 pF before they
return. The acquisition time runs from the reconnection until the differential output stays within
0.1% of the full-scale span of its final value.

| Corner | Full-scale span | Acquisition time |
|---|---|---|
| tt | 2.014 V | 77.7 ns |
| ss_cold | 2.330 V | 98.3 ns |
| ss_hot | 1.657 V | 80.1 ns |
| ff_hot | 1.684 V | 51.9 ns |

At the reconnection the differential output first drops by 1.3 to 1.8 V as the charge is shared, then
overshoots and settles. At dwell 14 the ADC holds 260 ns after the enable edge, so with the slowest
corner it must reconnect no later than 161 ns after that edge, which is the eighth scan-clock edge
(160 ns) at 50 MHz. A 100 Ohm switch gives 97.3 ns at ss_cold (`signoff sim benches/interface.toml acquisition --corner ss_cold --at rswitch=100`), so the switch matters little here. These times assume that the channel
has settled before the capacitor returns. An ADC that reconnects during the two-cycle break instead lets
the channel settle with 10 pF on its outputs, and the settling figures apply unchanged. The figures
come from `make interface` (whole circuit with the extracted array, TIAs and bias generator).

### VM as a reference for the front ends

VM is the tap of an rppd divider of two 156 kOhm halves, decoupled by 5.4 pF in the bias generator and
2.5 pF in each TIA. The front ends take their output common mode from it, so any current they draw moves
VM through the divider's impedance. The vm_load bench (benches/vm_load.sp) drives a current into VM on
the whole circuit with channel 3 on. It reads the impedance from an AC run, checked against the slope of
a DC sweep, and finds the DC load at which the output common mode moves by 0.1% of VM or the gain by
0.1%.

| Corner | VM | Source impedance | Corner frequency | Load for 0.1% of VM, either way | Load for 0.1% of gain, into / out of VM |
|---|---|---|---|---|---|
| tt | 1.649 V | 76.7 kOhm | 192 kHz | 21.1 nA | 0.68 / 2.19 uA |
| ss_cold | 1.499 V | 83.7 kOhm | 161 kHz | 17.4 nA | 0.28 / 0.31 uA |
| ss_hot | 1.498 V | 85.2 kOhm | 158 kHz | 17.1 nA | 0.96 / 2.73 uA |
| ff_hot | 1.799 V | 69.8 kOhm | 234 kHz | 25.5 nA | 1.42 / 1.60 uA |

A DC load on VM moves the common mode of the inputs and the outputs with it, and at every corner the
common mode reaches 0.1% long before the gain moves by 0.1%. A front end may therefore draw at most
17 nA from VM, in either direction. A resistor from VM to a rail must be at least 100 MOhm, and a front
end that needs more must buffer VM. These come from `make interface`.

### Noise in a sample

The ADC samples the outputs with its 10 pF connected, so each sample carries the output noise over the
loop's whole bandwidth, not only over the signal band. The noise_wide bench (benches/noise_wide.sp) runs
.noise of the whole circuit from 100 Hz to 1 GHz with channel 3 on and 10 pF on each output, integrates
the differential output noise and refers it to the input through the gain at 1 kHz. Less than 1% of the
noise power lies above 316 MHz.

| Corner | 100 Hz to 10 kHz | White floor at 1 MHz | Noise bandwidth | 100 Hz to 1 GHz |
|---|---|---|---|---|
| tt | 10.5 uVrms | 27.8 nV/sqrt(Hz) | 26.6 MHz | 143 uVrms |
| ss_cold | 9.7 uVrms | 24.7 nV/sqrt(Hz) | 22.3 MHz | 117 uVrms |
| ss_hot | 13.0 uVrms | 38.1 nV/sqrt(Hz) | 23.3 MHz | 184 uVrms |
| ff_hot | 11.7 uVrms | 31.9 nV/sqrt(Hz) | 32.2 MHz | 181 uVrms |

The channel model folds its white floor (26.8 nV/sqrt(Hz) at tt) over the bandwidth 1/(4 tau) of
18.1 MHz and puts 114 uVrms into every sample. The floors agree within 4%, but the circuit's noise
bandwidth is 47% wider, because the output spectrum has a shoulder from about 40 to 150 MHz that one
pole does not have. The model therefore reads the noise of a sample about 20% low at tt.

The table gives what each figure means behind an ideal ADC with the 400 mV input span, where the LSB is
97.7 uV at 12 bits and 6.10 uV at 16 bits. The effective bits are log2(400 mV / sqrt(12 sigma^2 +
LSB^2)), the mux noise added to the quantization noise.

| Noise | uVrms | 12-bit LSB rms | 12-bit effective bits | 16-bit LSB rms | 16-bit effective bits |
|---|---|---|---|---|---|
| 100 Hz to 10 kHz, tt (.noise) | 10.5 | 0.11 | 11.9 | 1.7 | 13.4 |
| in a sample, model, tt | 114 | 1.17 | 9.9 | 18.7 | 10.0 |
| in a sample, 100 Hz to 1 GHz, tt (.noise) | 143 | 1.47 | 9.6 | 23.5 | 9.7 |
| in a sample, 100 Hz to 1 GHz, ss_hot (.noise) | 184 | 1.88 | 9.3 | 30.1 | 9.3 |

One sample from the mux is good for about 9.6 bits at tt and 9.3 at the worst corner, whatever the
ADC's resolution. A 12-bit ADC sees about 1.5 LSB rms in every sample, and a 16-bit ADC resolves the
mux's noise at 23 to 30 LSB rms. The in-band figure is what is left after digital filtering to 10 kHz,
and only in part. Each channel is sampled at 390.6 kS/s, so the wide-band noise folds into a 195 kHz
band, and a 10 kHz filter still passes about 32 uVrms of it at tt (143 uVrms times the square root of
10/195, a calculation, not a run) on top of the 1/f part. The figures come from `make interface` and,
for the model, from the model bench at tt.

## Power-down

A recorder that samples in bursts can put the mux to sleep between them with PD. While PD is high,
every current path of the 3.3 V rail is off: the bias branches, the VM divider, both TIAs, the idle set
and every channel. A level shifter like those of the enables carries PD to the analog rail. In the
bias generator the gate line of the NMOS copies is cut from the reference diode and grounded, so every
branch stops, and each line is pulled to the rail that turns its transistors off. The top of the VM
divider is opened and VM is grounded. Each TIA grounds its output, and its input and the bus follow
through Rf. PD is also a ninth input of the idle set's enable NOR, which keeps the idle switches open
while VH holds the NOR's pull-up off.

| Node with PD high | Level |
|---|---|
| OUTP, OUTN | VSS, through a 2/0.45 um NMOS in each TIA |
| VM | VSS, through a 1/0.45 um NMOS |
| IOP, ION | VSS, through Rf |
| VL | VSS |
| VH, VHT | VDD |
| IBIAS | 0.81 to 0.94 V with the bench current on (0.88 V at tt) |

The system may leave the bench current on. It then flows through the reference diode to VSS, which
costs 10 uA from the system's own source, and the mux draws no more from VDD than without it (2.5 nA
against 2.8 nA at tt).

| Parameter | Conditions | tt | Worst over the locked corners | Limit | Source |
|---|---|---|---|---|---|
| Standby current | VDD and VDDD together, PD high, bench current off, every enable low, from a transient | 2.8 nA | 0.12 uA (ff_hot) | 1 uA | extracted, CI (powerdown bench) |
| Wake-up | from PD falling until VL, VH, VM and both outputs stay within 1% and a channel enabled at the same edge within 0.1% of its step | 11.4 us | 12.5 us (ss_hot) | 20 us | extracted, CI (powerdown bench) |
| Enables seen high | both rails ramped from zero with PD high | 0 | 0 | 0 | extracted, CI (powerdown bench) |

PD is never what holds the mux off at power-up. The enables' level shifters wake with their outputs low
whatever PD does, and the start-up bench (PD low) and the powerdown bench (PD high while both rails
ramp) both see no enable rise. The PD level shifter wakes low as well, so while VDDD is still off the
analog part starts, and it stops once VDDD is up with PD high.

Over the crossings (`make crossings`, the powerdown bench at a 10 ns step) the standby current is
0.098 uA at worst (ff_bcs_hot_lv) and the wake-up 10.8 to 12.2 us. Power-down entered from a running
channel overloaded at 0.8 V, with the channel left enabled through the sleep and its input moved to
positive full scale just before PD falls, wakes in 11.44 us at tt and 12.52 us at ss_hot, the same as
from power-up (`signoff sim benches/blocks.toml powerdown_cycle --corner tt,ss_hot`, extracted). The
other corners were not run for that sequence.

The wake-up is set by VH. The gates of the eighteen PMOS tails hang on it, and its 10 uA branch slews
them down by about 1 V and then settles with a time constant near 1.7 us. The outputs' common mode
follows, because any difference between the NMOS and PMOS tail currents flows through Rf.

## Channel model

model/channel.py describes each channel k by the sampled output

    y = G_k (1 + S_L v_L + S_H v_H) (x - Vos_k) + a3_k x^3

reached from the previous sample with the settling constant tau_k over the time from the enable edge to
the ADC's hold, plus noise from the input-referred density e_w sqrt(1 + f_c / f). v_L and v_H are the
deviations of the tail lines VL and VH from their idle levels. Every channel change kicks each line by
its own amount, and the line returns as v exp(-t / tau_line), so in a running scan the lines carry a
state from slot to slot that scales every channel's gain by S v. The model bench
(`signoff sim signoff/anode_mux.toml model`, model/bench.py) fits every parameter to block
simulations at the same corner. G_k, Vos_k and a3_k come from the array alone with its bus held at VM,
times the transimpedance of amux_tia alone. tau_k is the single pole that gives the 0.1% settling time
of a full-scale current step into the two TIAs with the array's bus on their inputs, and is the same for
every channel. The lines' kicks and time constants come from a scan of nine slots through the array and
the bias generator with the bus held at VM, and their gain sensitivities from the array with each line
moved by 1 mV. The noise comes from .noise of channel 3 in the array and of amux_tia alone. The bench
then holds the model's gain against the whole circuit on transistors, which the fit never sees.

| Parameter | Unit | tt |
|---|---|---|
| G | V/V | 5.052 |
| Vos | mV | 0.000 (no mismatch at tt) |
| a3 | V/V^3 | -0.448 |
| tau | ns | 13.8 |
| e_w (white floor) | nV/sqrt(Hz) | 26.8 |
| f_c (1/f corner) | Hz | 30,600 |
| VL: tau_line, S_L | us, 1/V | 0.51, +0.590 |
| VH: tau_line, S_H | us, 1/V | 1.52, -0.623 |
| VL kick, first channel after idle and each change into channel 0 to 7 | uV | 247, and -123 to +338 |
| VH kick, the same | uV | -5, and 38 to 56 |
| model gain against the whole circuit, worst channel | % | 0.0016 (limit 0.3%) |

The parameters above come from the model bench of `make long-scan` (`signoff sim signoff/anode_mux.toml
model --corner tt,ss_cold`, every channel alike at tt), with the array, the TIAs and the bias generator
extracted. Its gain fit is the linear term, and the bench prints model.gain_error_pct for the row
model_gain.

The lines make a gain error that depends on the place of a channel in the frame, not crosstalk. Each
channel change kicks VL by -120 to +340 uV and VH by about 50 uV. VL recovers in about 0.5 us and VH in
1.5 us, so at dwell 14 the kicks pile up. In a running scan at tt the gain of channels 0 to 6 is
55 to 93 ppm lower than in a scan slow enough for the lines to settle, and that of channel 7 is 30 ppm
higher. The first frames after an idle differ from the later ones by up to 163 uV at the output at tt
and 167 uV at ss_cold (three whole-circuit frames from idle at dwell 14, `make long-scan`). The model
with the lines follows them within 4.4 uV at tt and 14.6 uV at ss_cold beyond its static gain error of
-22 and -70 ppm, where the single pole alone leaves 112 and 115 uV. The shift does not follow the signal.
With channel 0 alone at +175 mV and at -175 mV, the part of the other channels' samples that follows its
sign is at most 0.29 nV, -190 dB below channel 0's output (whole circuit at tt).

`make long-scan` then runs the model over one second of eight tones (11 Hz to 4 kHz, 50 to 190 mV) at
dwell 14 and records every channel's gain, SNDR, worst spur, crosstalk and gain shift in
doc/long_scan.md, with the command that made it and the frame comparisons. The worst spur is the third
harmonic of the cubic term, -61.9 dBc at 190 mV. The crosstalk from the other seven channels is
-163.2 dB at worst, the residue exp(-260 ns / tau) of the previous slot in the single pole. That is an
upper bound, because the transistor-level scan settles further and its channels follow another
channel's sign by -190 dB at most. The SNDR is 50 to 59 dB and is set by noise. The model folds its
white floor over the bandwidth 1/(4 tau) into every sample, 114 uVrms at the input, which reads the
143 uVrms of the whole circuit about 20% low (section Noise in a sample).

## Layout

The array (eight channels and the idle set) is drawn with the kit's PCells by layout/amux_array.py,
562 x 155 um at a 60 um pitch. Each pair of tails is interleaved ABBA and BAAB over its rows, the input
pairs are A BB A (NMOS) and A BB AA BB A (PMOS), and IOP and ION run the length of the row on Metal3
between two VSS lines.

![amux_array layout](amux_array_layout.png)

Each TIA is drawn by layout/amux_tia.py, 141 x 109 um. The input pair sits in a well of its own, tied to
the tail, interleaved A BB AA BB A between dummies, and the mirror load and the cascodes are matched
ABBA and A BB A. Rf is one rppd folded once, and Cf, Cc and the VM capacitor are cap_cmim. IN runs from
the pair's gates to Rf and Cf and nowhere near OUT, so the extraction has no capacitance from OUT to IN.

![amux_tia layout](amux_tia_layout.png)

The bias generator is drawn by layout/amux_bias.py, 121 x 128 um. The NMOS reference diode and its
copies share one row in 1.25 um unit fingers, interleaved A B C D E D C B A between dummies, and the
PMOS diodes and their copies on VHA lie the same way above them in 2.5 um fingers. The wide-swing
replicas are multi-finger devices between dummies. The VM divider is twelve straight 50 um rppd strips,
the two halves alternating, with a dummy strip at each end. The extraction keeps the twelve segments,
whose contact heads put 0.46% more resistance into each half than the schematic's single strip, and
both halves alike, so VM does not move. The caps of VHT, VHA and VH sit above the PMOS row and those of
VM and VL below the NMOS row. The power-down switches sit in the rows beside the lines they pull.

![amux_bias layout](amux_bias_layout.png)

DRC is clean and LVS matches for all three,
and every whole-circuit bench simulates all three from their layouts. The level shifters are not drawn yet and are simulated from their schematics.

## Changes from the 0.35 um original

The channel keeps the technique of MUX2B in "Analog-VLSI Open-IP for Advanced Sensor Signal Processing
(5)", section 2: an NMOS and a PMOS input pair on the same inputs, a simple tail under every input
transistor, and a CMOS transfer gate between the two sources of each pair as the degeneration. What
changed, and why:

| Original | anode-mux | Why |
|---|---|---|
| +2.0 / -1.3 V split supply, ground as the signal reference | one 3.0 to 3.6 V rail with VM at mid-rail as the reference | a wearable recorder has one battery-fed analog rail; VM is made on chip by an rppd divider and is also the front ends' output common mode |
| 0.35 um 3.3 V devices | sg13_hv MOS of SG13G2 | the 3.3 V rail needs the thick-oxide devices; the core devices only stand 1.2 V |
| single-ended input against VM | differential input INP/INN on both pairs | the front ends are differential, and the common mode then cancels in the bus current |
| enable switches in the tails only | switches in the tails and in all four drains | without drain switches the old channel keeps charging its floating source nodes from the bus in subthreshold, a tail of 1.2 to 1.6 mV at the output 250 ns later that adds up over a scan |
| no idle state | amux_idle, a spare tail set off the bus that conducts whenever no enable is high | a tail's charge kicks VL and VH by up to 10 mV as it turns on or off, and the lines take 0.5 to 1.5 us to recover; with the idle set taking over at once, every kick is cancelled within nanoseconds by an opposite one, after any break |
| enables at the analog rail | amux_level on each enable, from 1.2 V to 3.3 V, waking low | the sequencer runs on the 1.2 V core rail; the kit's LevelUp cell may not flip in time at ss_cold with VDDD at 1.08 V, and wakes high when VDD comes first |
| current receivers outside the cell | two TIAs with Rf/Cf feedback, no clamps | the bus current must come back as a voltage for the ADC; clamps from the output to the input closed a second loop short of 60 degrees, so in overload the outputs go to the rails and the output stage's 440 uA pulls them back in time |
| channels scanned from outside | amux_sequencer on sg13g2_stdcell, with a two-cycle break before every channel | break-before-make keeps two channels from sharing the bus, and the strobe places the ADC's hold after settling |

The gain is set as in the original by the transfer gate's on-resistance R and the input transistors'
gm, as 4 Rf / (R + 2/gm), here with R near 28 kOhm and Rf = 40 kOhm. The tails are not cascoded,
because a cascode leaves no headroom at 3.0 V when slow and cold. Their long devices (8 um) trade that
headroom against matching and flicker noise.

## Verification status

signoff/anode_mux.toml, signoff/amux_array.toml, signoff/amux_tia.toml and signoff/amux_bias.toml all
end in SIGNOFF PASS in the clean-clone CI run of 2026-12-26. The stretch noise row is missed, which does
not fail a run, and stands with its best figures in signoff/pending beside a tool row: Magic extracts no
well junction, so the extracted TIAs lack the one of the input pair's well on the tail, and the own row
tia_stability_well adds it at tt (79.7 degrees with and without it). That CI run took 36 min 0 s, over the
30 minutes that CI aims at, and its deck benches 239 CPU-minutes, over their 189 (doc/failures.md,
section Dummies in the extracted netlists). The figures of `make interface`, `make datasheet-plots`,
`make long-scan` and `make crossings` come from runs on the same circuits and layouts made before that
CI run. The level shifters are simulated from their schematics.
