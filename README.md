# anode-mux

anode-mux is an eight-channel voltage-to-current analog multiplexer for a wearable biopotential recorder,
built at transistor level on IHP SG13G2. Each channel takes the differential output of its front-end
amplifier. The selected channel turns that voltage into a differential current on a shared bus, and two
transimpedance amplifiers (TIAs) turn the bus current back into a differential voltage around the mid-rail
reference VM for the ADC. A SystemVerilog sequencer on the 1.2 V core rail scans the channels, and our own
level shifters carry its enables up to the 3.3 V analog rail. A power-down pin, PD, turns off every
current path of the analog rail between bursts of samples.

The channel keeps the technique of MUX2B from "Analog-VLSI Open-IP for Advanced Sensor Signal Processing
(5)", section 2. An NMOS and a PMOS input pair share the two inputs, every input transistor has its own
simple tail, and a CMOS transfer gate between the two sources of each pair sets the transconductance. Enable
switches in series with the four tails and the four input drains take an off channel completely off the
bus, so it draws no current.

```
 INP0/INN0 --1k--> +--------------+  IOP  +---------+
 ...               | amux_channel |======>| amux_tia|--> OUTP --10 pF
 INP7/INN7 --1k--> |  x8 (array)  |  ION  +---------+
                   |  + amux_idle |======>| amux_tia|--> OUTN --10 pF
                   +--------------+       +---------+
                     ^ EN0..EN7 (3.3 V)
 clk, rst_n --> amux_sequencer (1.2 V) --> en[7:0] --> amux_level x8
 IBIAS (10 uA) --> amux_bias --> VL, VH (array), VHT (TIAs), VM
 PD (1.2 V) --> amux_level --> PDH (bias, TIAs, idle set)
```

## Results

Every figure below comes from the last clean-clone CI run of 2026-12-26 (`.ci/run`, which calls
`signoff run` on signoff/amux_array.toml, signoff/amux_tia.toml, signoff/amux_bias.toml and signoff/anode_mux.toml) at the corners tt (3.3 V, 27 C),
ss_cold (3.0 V, -20 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), and the worst corner is named.
Every whole-circuit bench simulates the array, both TIAs and the bias generator as extracted from their
layouts (devices and wiring capacitance, no wire resistance), with the level shifters on their
schematics. array_nonlinearity is the array alone, extracted, tia_stability one TIA alone, extracted,
and bias_startup the bias generator alone, extracted, with its lines loaded by the gates they feed.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| array_nonlinearity | 1% FS | 0.078% FS | ss_cold | met, extracted |
| tia_stability | 60 deg | 77.1 deg | ff_hot | met, one TIA alone, extracted, 10 pF, light and heavy bus, zero and full-scale bus current |
| nonlinearity | 1% FS | 0.078% FS | ss_cold | met, extracted |
| bias_startup | 20 us | 8.01 us | ss_hot | met, bias generator alone, extracted |
| gain_mismatch, 16 samples | 1.5% | 0.125% | tt | met |
| gain_mismatch_stretch | 0.5% | 0.125% | tt | met (stretch) |
| offset, 16 samples | 4 mV | 1.62 mV | tt | met |
| settling | 250 ns | 107 ns | ss_cold | met, extracted |
| crosstalk | 0.1% FS | 0.000020% FS | ss_cold | met |
| stability | 60 deg | 78.7 deg | ff_hot | met in every state in use (channel on at zero and full scale, every enable low), common and differential mode, 10 pF |
| startup | 20 us | 9.29 us | ss_hot | met |
| supply_current | 2 mA | 1.297 mA | tt | met |
| function_typical | 8 channels | 8 | tt | met |
| function | 8 channels | 8 | every corner | met |
| model_gain | 0.3% | 0.0016% | tt | met, model from block runs against the whole circuit (extracted) |
| noise (stretch) | 10 uVrms | 12.96 uVrms | ss_hot | unmet (10.50 uVrms at tt, 9.68 at ss_cold), an estimate from .noise |
| sequencer_bench | 0 failures | 0 | | met |
| sequencer_reset | 0 unknown outputs | 0 | | met |
| flow_routing | 0 violations | 0 | | met, stock ORFS flow |
| slack_slow, slack_fast | 0 ns | 0.139 ns, 0.168 ns | slow, fast Liberty | met, hold of the run input, 5% derate |
| enables_high (own row) | 0 | 0 | every corner | met |
| standby_current (own row) | 1 uA | 0.122 uA | ff_hot | met, 2.8 nA at tt, PD high and the bench current off |
| wakeup (own row) | 20 us | 12.5 us | ss_hot | met, from PD falling, with a channel enabled at that edge |
| enables_high_powerdown (own row) | 0 | 0 | every corner | met, both rails ramped with PD high |
| settling_after_idle (own row) | 250 ns | 115 ns | ss_cold | met |
| restart_settling (own row) | 250 ns | 116 ns | ss_cold | met, stops of 20 ns to 2 us, an 80 ns stop after a channel overloaded for 2.2 us, and a 400 ns empty mask |
| settling_10mhz (own row) | 250 ns | 116 ns | ss_cold | met |
| stability_light (own row) | 60 deg | 85.0 deg | ff_hot | met, 1 pF on each output |
| stability_heavy (own row) | 60 deg | 69.5 deg | ff_hot | met, 20 pF on each output |
| overload_recovery (own row) | 250 ns | 101 ns | ss_cold | met |
| overload_hold (own row) | 0.1% | 0.0031% | ss_cold | met, dwell 14 |
| idle_current (own row) | 40 to 65 uA | 46.7 to 48.2 uA | | met |
| tia_stability_well (own row) | 60 deg | 79.7 deg | tt | met, tia_stability with the input pair's well junction, which the extraction leaves out, added |

DRC is clean and LVS matches for the array (234 devices, 32 ports), the TIA and the bias generator.
Both planted layout and schematic faults of the array and the planted layout faults of the TIA and the
bias generator are caught by LVS. The planted top-level fault, channel 3's inputs crossed where the top
level wires the array, is caught by model_gain, and the planted logic fault by the sequencer bench. All
four configurations end in SIGNOFF PASS. The stretch noise row is missed, which does not fail a run,
and stands in signoff/pending, which CI prints. The linearity bench reads a differential gain of 5.04
V/V at tt. The gain follows the transfer gates and Rf over process and temperature (4.15 V/V at ss_hot,
5.83 V/V at ss_cold), and `make crossings` reads 6.61 V/V with the extracted array, TIAs and bias
generator at ff devices with wcs passives, -20 C and 3.0 V, where the output swing is widest. Every row
of benches/blocks.toml, the whole-circuit stability and power-down rows among them, is met at every
crossing there. The supply current is 1,299 uA with every enable low and 1,252 uA with one channel on at
tt (idle_supply bench). With PD high and the bench current off it is 2.8 nA at tt and 0.12 uA at ff_hot,
and the mux wakes in 12.5 us at worst (powerdown bench).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the
benches at every corner, draws the mismatch samples, applies the planted faults and holds each figure to
the limits of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Four
configurations are run. signoff/amux_array.toml judges the drawn array (DRC, LVS, extraction, the
array_nonlinearity row and the planted layout and schematic faults), signoff/amux_tia.toml the drawn TIA
(DRC, LVS, extraction, the tia_stability row and a planted layout fault), signoff/amux_bias.toml the
drawn bias generator (DRC, LVS, extraction, the bias_startup row and a planted layout fault), and
signoff/anode_mux.toml the whole mux, with the extracted array, TIAs and bias generator in every
whole-circuit bench, the channel model (model bench) and the sequencer's logic benches and stock
OpenROAD flow (sequencer and flow benches). Their limits are locked copies in
signoff/amux_array.limits.toml, signoff/amux_tia.limits.toml, signoff/amux_bias.limits.toml and
signoff/anode_mux.limits.toml.

## Getting started

Two commands do everything on a fresh machine of this kind, from the project root:

```
make typical   # every bench of the whole mux at the typical corner, side by side, and one table of every row
.ci/run        # installs what the checks use, then runs make test: build, GDS, rules, pytest, signoff run, pending list
```

CI needs ngspice, Icarus, Verilator, Yosys, OpenROAD with OpenSTA, Magic, netgen, KLayout, the IHP
SG13G2 PDK under $PDK_ROOT, ORFS under $FLOW_HOME, $PYTHON_EXE with the klayout module, and the Python
packages of requirements.txt (numpy, scipy, matplotlib with pillow, pytest), which it installs.

A few targets stay outside CI because they are long or write committed files:

| Target | What it does |
|---|---|
| `make crossings` | every block bench of benches/blocks.toml and the whole-circuit stability and power-down benches (extracted array, TIAs and bias generator) once at the crossings outside the locked corners (slow and cold at 3.6 V, fast and hot at 3.0 V with bcs passives, skewed devices when cold, rppd against transistors), side by side, recorded in doc/design_review.rst |
| `make long-scan` | the model bench at tt and ss_cold, three whole-circuit frames at dwell 14 at both corners and channel 0 alone at both full scales at tt (benches/long_scan.toml), then one second of eight tones through the channel model and the model's frames held against the whole circuit's, recorded in doc/long_scan.md |
| `make datasheet-plots` | the whole-circuit runs behind the datasheet and its four plots (doc/plot_datasheet.py) |
| `signoff sim signoff/anode_mux.toml overload_stop` | a channel overloaded for 2.2 us, then an 80 ns stop, a 240 ns stop or the plain 40 ns break before a full-scale channel (benches/overload_stop.sp, no row) |
| `make interface` | the charge that the inputs draw at enable edges (benches/input_charge.sp) at every locked corner, and the settling bench with 250 and 280 kOhm in every input leg at tt, ss_cold and ss_hot, then the ADC's side at every locked corner: the acquisition after a conversion (benches/acquisition.sp), VM under a load current (benches/vm_load.sp) and the noise over the whole band (benches/noise_wide.sp), into build/interface |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow |
| `make plots` | doc/amux_array_layout.png, doc/amux_tia_layout.png and doc/amux_bias_layout.png from the GDS |
| `make gds`, `make rules` | the array's, the TIA's and the bias generator's GDS, and LU.b and the wide-metal spacing measured on each by layout/check_rules.py |

Run times on this machine (8 cores): the last clean-clone CI run, with an empty HOME, took 36 min 0 s,
over the 30 minutes that CI aims at, and ended green with all four configurations in SIGNOFF PASS. Its
deck benches used 239 CPU-minutes, each run counted from its first to its last file in its folder
(222.4 in signoff/anode_mux.toml, 15.2 for the TIA, 0.8 for the array and 0.6 for the bias generator),
over the 189 they aim at, and the command benches add 14.1 (the flow 11.8, the model 2.0 and the
sequencer 0.3). The settling bench takes 64.9 of them, the 32 mismatch runs 47.4, the stability bench
32.4, the scan 19.8, the overload bench 19.7, the supply bench 14.5 and the power-down bench 4.5. The
run before the bias generator was drawn took 27 min 20 s and 180.6 deck-bench CPU-minutes. With the
bias generator extracted every whole-circuit bench runs longer, and drawing the dummies as gate poly,
which cut the crosstalk bench by a third, broke the model bench's array run and was taken back
(doc/failures.md, section Dummies in the extracted netlists). signoff starts the benches in the order
of the rows that use them and those of the project's own rows last.

`make typical` runs every bench of signoff/anode_mux.toml at tt side by side, one ngspice thread each on
as many cores as the machine has (JOBS=N sets it), and ends with one table of every row. On the CI run's
clean clone with an empty HOME, on the tree before the bias generator was drawn, it ran all 15 benches
at tt in 11 min 34 s (79 CPU-minutes, the machine otherwise idle). On the current circuits it ran all 16
with JOBS=3 beside other runs and met every binding row at tt, and its exit status was 1 only because one
mismatch sample lost its DC point, which the bus nodesets of benches/mismatch.sp have since fixed (the
32 mismatch runs of the last CI run all converged). The stretch noise row misses there, which does not
stop it.

## Blocks

| Block | File | Contents |
|---|---|---|
| amux_bias | spice/amux_bias.sp, layout/amux_bias.py | wide-swing cascoded mirrors from IBIAS for VL and VH, each PMOS unit on a diode of its own, VHT for the TIAs, VM from an rppd divider, and the power-down switches that cut the mirrors' gate line and pull every line to its off rail, drawn at 121 x 128 um |
| amux_channel | spice/amux_channel.sp | complementary input pairs (PMOS in the VDD well), four tails, two transfer gates, tail and drain enable switches, parking switches, ENB inverter |
| amux_idle | spice/amux_idle.sp | a spare tail set, off the bus, that conducts whenever no enable is high and PD is low |
| amux_array | spice/amux_array.sp, layout/amux_array.py | eight channels and the idle set on IOP/ION, drawn at a 60 um pitch (562 x 155 um) |
| amux_tia | spice/amux_tia.sp, layout/amux_tia.py | two-stage Miller op-amp with a cascoded first-stage mirror and Cc returned to the cascode source (indirect compensation), Rf 40 kOhm, Cf 0.4 pF and VM decoupling, no clamps, an NMOS that grounds OUT in power-down, drawn at 141 x 109 um |
| amux_level | spice/amux_level.sp | 1.2 V to 3.3 V level shifter that wakes with its output low, one for each enable and one for PD |
| anode_mux | spice/anode_mux.sp | top level |
| amux_sequencer | rtl/amux_sequencer.sv | one-hot scan with a two-cycle break before every channel |

Around the circuits sit the channel model and the flow.

| Part | Files | Contents |
|---|---|---|
| channel model | model/channel.py, model/fit.py, model/bench.py, benches/model_*.sp | each channel as G (x - Vos) + a3 x^3 with a settling constant and an input noise density, and the tail lines VL and VH as two slow states that every channel change kicks and that scale every gain, fitted to block runs (the array with its bus held at VM, amux_tia alone, a current step into both TIAs with the array on the bus, a scan of the array and the bias generator, .noise of both) and held against the whole circuit |
| long scan | model/scan.py | one second of eight tones through the model at dwell 14, per channel gain, SNDR, worst spur and crosstalk, and the model's first frames after idle against whole-circuit frames |
| stock flow | flow/run_flow.sh, flow/config.mk, flow/constraint.sdc | the sequencer through ORFS on sg13g2_stdcell at 50 MHz, slow and fast Liberty corners, 5% derate, and the figures from OpenSTA on the routed netlist with its extracted parasitics |
| gate netlist | flow/synth_sequencer.tcl, flow/gates_cdl.tcl | Yosys synthesis, then OpenROAD's write_cdl with the kit's CDL, for the supply bench |
| measurements | model/measure.py | line fits, settling, gain, offset and matching, shared by the post scripts |

The datasheet is doc/datasheet.md.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| INP0..7, INN0..7 | 3.3 V | in | channel inputs, common mode at VM, 400 mV differential span |
| EN0..7 | 1.2 V | in | channel enables from the sequencer |
| PD | 1.2 V | in | power-down, asserted high |
| OUTP, OUTN | 3.3 V | out | differential output around VM, 2.0 V span at tt |
| VM | 3.3 V | out | mid-rail reference |
| IBIAS | 3.3 V | in | 10 uA bench current |
| VDD, VDDD, VSS | | supply | 3.3 V analog rail, 1.2 V core rail, ground |

The sequencer has clk (50 MHz), rst_n, run, mask[7:0] and dwell[7:0] in, and en[7:0], chan[2:0] and
sample out. Every channel is preceded by two cycles with all enables low. sample is high for the
second-to-last cycle of each dwell, and the ADC holds on its falling edge, dwell - 1 cycles after the enable
rises. Dwell 14 is the shortest that gives the 250 ns the settling row asks for (260 ns at 50 MHz).

## Layout

layout/amux_array.py draws the array with the kit's PCells and writes build/gds/amux_array.gds (never
committed). The channels and the idle set sit in a row with dummy cells at both ends. Each pair of tails
is interleaved ABBA and BAAB over its rows, the input pairs are A BB A (NMOS) and A BB AA BB A (PMOS), and
every row ends in shorted dummies. IOP and ION run the length of the row on Metal3 between two VSS lines,
and VL, VH, VM and the eight enables run on Metal5. PD reaches only the idle set, where it drives a
ninth pull-down of the enable NOR, and is labelled there on Metal4. The script reads the device sizes from the channel and
idle netlists, so a change there reaches the layout and LVS.

![amux_array layout](doc/amux_array_layout.png)

layout/amux_tia.py draws one TIA and writes build/gds/amux_tia.gds. The three layout scripts import the
kit's PCells, the rule values, the caps and the rows of devices from layout/drawing.py. The NMOS row
holds the power-down clamp, the output driver, the mirror load (ABBA) and the cascodes (A BB A), each group between shorted dummies, and the
input pair sits above it in a well of its own tied to the tail, interleaved A BB AA BB A with dummies.
The PMOS output source, the tail and the cascode bias fill two rows in the VDD well, with a tie on each
side. Cc sits left of the rows, and Rf (one rppd folded once), Cf and the VM capacitor to the
right, so IN runs from the pair's gate bar straight to Rf and Cf and passes no wire of OUT. The
extraction has no capacitance from OUT to IN, and from FB, which the top level joins to OUT, only Cf and
1.7 fF of wiring beside it.

![amux_tia layout](doc/amux_tia_layout.png)

layout/amux_bias.py draws the bias generator and writes build/gds/amux_bias.gds. The NMOS row holds the
reference mirror in unit fingers (A B C D E D C B A), the pass switch, the power-down pulls (VM's
among them) and the VL branch, and the PMOS row above it holds the VHT and VHA diodes with their copies, the VH branch and the
PMOS pulls. The VM divider lies below, two rppd halves in six straight strips each, side by side
A B A B, between the VM and VL caps. The other three caps sit above the PMOS row.

![amux_bias layout](doc/amux_bias_layout.png)

The pictures were drawn by `make plots` from the GDS that `make gds` writes.

## What is still open

Every part of the specification is built. One row is still unmet and stands in signoff/pending, which CI
prints, with its best figures: the stretch noise row is above 10 uVrms at three of the four corners.
Magic extracts no well junction, so the extracted TIAs lack the junction of the input pair's well, which
sits on the tail. That gap stands in signoff/pending as a tool row, and the own row tia_stability_well
adds the junction at tt in its place. The array, the TIAs and the bias generator are drawn and simulated
from their layouts. The level shifters are not drawn and are simulated from their schematics. CI
takes 36 minutes and its deck benches 239 CPU-minutes, over the 30 minutes and 189 CPU-minutes it aims
at, since the bias generator is simulated from its layout (doc/failures.md, section Dummies in the
extracted netlists).
doc/design_review.rst holds the review findings and the cases that cover them, and doc/failures.md the
design failures met so far.
