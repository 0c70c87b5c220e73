Design review
=============

The plan was reviewed before any design work by reading and hand calculation, with concrete failing cases
worked through it. A second reading of the plan and the specification, again without simulation, added
the cases C1 and C2. Every finding below was taken into the design. The last column names the run or test
that covers it, and the result where it has been run. The results in this first table come from the
schematic, in the signoff run of the first whole-circuit landing, and several have moved since (the
README's table has the current figures).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Switching from a channel at negative full scale to one at positive full scale. With switches in the
       tails only, the old channel's floating source nodes keep charging from the bus in subthreshold, a
       current that falls only as 1/t and leaves 1.2 to 1.6 mV at the output 250 ns after the edge.
     - Blocks settling at ss_hot
     - Enable switches in series with the input drains as well as the tails, and off channels park their
       pair sources at the rails.
     - settling row at every corner, final value taken more than 2 us after the edge; scan row with
       alternating inputs
   * - R2
     - TIA loop with Rf 40 kOhm, Cf 0.4 pF and 0.5 to 1 pF of bus. The feedback network and the Miller second
       pole leave 48 to 54 degrees of phase margin.
     - Blocks stability
     - Nulling resistor sized from the loop, not from the second pole alone, larger Cc and a higher first-stage
       gm. The supply budget allows it.
     - stability row at every corner, Tian probe with the real array on the bus (68 degrees at ss_cold in the CI
       run, after 0.2 pF of bus padding); benches/tia_loop.sp with 0.5 and 0.8 pF of bus, also at the rppd crossings
       with `make crossings` (82 degrees with bcs resistors and ss devices, 80 with wcs and ff, -20 C)
   * - R3
     - The kit level shifter at ss_cold with VDDD at 1.08 V may not flip, and with VDD ahead of VDDD every
       enable wakes high.
     - Risks function and start-up at ss_cold
     - Our own amux_level with 12 um pull-downs, long latch PMOS and a power-up bias that holds Y low.
     - benches/level_flip.sp at ss_cold and at slow, cold, 3.6 V (results below); enables_high row
   * - R4
     - The start-up run needs about 25 us of simulated time. A planted fault on its row would rerun it at every
       corner.
     - Risks the CI time
     - Start-up runs with the sequencer in reset and its clock in the digital domain, stops at 25 us, and no
       planted fault targets it.
     - CI time in the README
   * - R5
     - In d_cosim the sequencer draws no current, so the 1.2 V share of the supply current is never simulated.
     - Minor
     - The supply bench runs the synthesized sequencer on the kit's transistor netlists.
     - supply_current row
   * - R6
     - Input noise from 100 Hz to 10 kHz estimated at 14.5 uVrms, dominated by tail flicker noise.
     - Minor (stretch row)
     - Tails four times larger at the same W/L (NMOS 60/8 um, PMOS 160/8 um).
     - noise row (stretch), still unmet in the CI run at 11.2 uVrms at tt and 14.0 at ss_hot
   * - R7
     - An overloaded front end steers both tails into one line, 2 V across Rf, and the TIA leaves its loop.
     - Minor (no specification row)
     - A clamp across each Rf, biased from a replica so that it opens about 0.5 V from the rail at every corner.
     - overload_recovery row of the project's own
   * - R8
     - The widest TIA swing was placed at ff with bcs resistors, where the gain is lower.
     - Minor (wording)
     - The widest swing is at ss_cold and at ff devices with wcs resistors, cold, 3.0 V.
     - linearity bench at ff devices, wcs resistors, -20 C, 3.0 V with `make crossings` (0.116% FS at
       6.64 V/V)
   * - R9
     - Budget figures without a failing row (pair offset, bus capacitance, transfer-gate resistance, the missing
       n-well junction).
     - Minor
     - Budgets corrected. Each PMOS input well carries a 45 fF junction to the substrate in the schematic.
     - mismatch bench (offset row)
   * - C1
     - Run held low for 5 us, then a full-scale channel enabled. Its tails kick VL up and VH down by about
       10 mV on turn-on, and the gain takes over 1 us to recover. The settling bench read 1.53 us to 0.1%
       at tt (signoff sim, schematic).
     - Blocks settling after an idle period
     - An idle tail set in the array conducts whenever no enable has been high for about 80 ns, and turns
       off with the next enable, so the two kicks cancel. The CI run reads 106 ns at tt and 138 ns at
       ff_hot.
     - settling_after_idle row of the project's own, in the settling bench
   * - C2
     - The sample strobe fell on the same clock edge that switched the channel off, so an ADC holding on the
       falling edge of sample read a decaying output.
     - Blocks the scan readout
     - sample covers the second-to-last dwell cycle, and the ADC holds on its falling edge, dwell - 1 cycles
       after the enable rises. Dwell 14 (260 ns at 50 MHz) is the shortest that gives 250 ns of settling.
     - sequencer self-checking bench, with a planted fault that moves the strobe back; scan bench reads the
       output at the falling edge of sample

Level shifter at the crossings
------------------------------

The shortest level-shifter bench (benches/level_flip.sp, 80 ns) and the power-up bench were run on the
schematic once at ss_cold (VDD 3.0 V, VDDD 1.08 V, -20 C) and once at slow, cold, with VDD at 3.6 V and VDDD
at 1.08 V, with `make crossings` (benches/blocks.toml), at the first landing. The crossing results of R2
and R8 come from the same target. The section on the crossings below has the current figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rise delay (ns)
     - Fall delay (ns)
     - Power-up peak on Y (V)
   * - ss, -20 C, VDD 3.0 V, VDDD 1.08 V
     - 0.71
     - 2.22
     - 0.025
   * - ss, -20 C, VDD 3.6 V, VDDD 1.08 V
     - 0.75
     - 1.95
     - 0.025


Review of the first landing
---------------------------

The landed netlists were read and run with `signoff sim` on the schematic, at the locked corners and at
crossings. Each case below was fixed at its cause or shown not to be a fault. Runs named "signoff sim" are
single benches at the named corner, and "the CI run" is the clean-clone run of `.ci/run` on that landing,
with the extracted array in every whole-circuit bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The idle set's followers have their drains on the rails and no drain switches, and while IDLE is
       low the parkers pulled their sources to the rails, so every follower conducted against its parker.
       A DC run at tt read 1,279 uA with every enable low and 1,652 uA with one channel on.
     - Wastes a fifth of the supply
     - The parkers are removed. With the switches open the followers hold their sources a threshold from
       VM and carry only leakage. benches/idle_supply.sp reads 1,278.5 uA idle and 1,226.5 uA busy at tt
       (signoff sim, schematic). The idle set draws one tail pair more than a channel, because its two
       halves run from rail to rail where a channel's halves share one path through the bus.
     - idle_current row of the project's own (40 to 65 uA, one tail pair of two 26 uA tails); supply row;
       settling and settling_after_idle rows rerun
   * - L2
     - Each TIA's loop with a clamp conducting had 39 to 41 degrees (benches/tia_loop.sp), and the
       stability bench left out both that state and the one with every enable low. With the whole circuit
       the clamp state read 33.5 degrees at tt (stability bench, signoff sim).
     - Risks ringing in overload
     - Not fixed. A conducting clamp is a common-gate stage from FB into IN, so it raises the feedback
       factor up to about 45 MHz. Four changes were tried (design failure "Clamp loop below 60
       degrees"). Bootstrapping the clamp gates to FB reached 60.2 degrees at every block corner but left
       a 1% tail of 170 ns in every output step, and settling rose to 284 ns at ss_cold. The amplifier is
       back to its first design. The stability bench now takes the worst of a channel on, every enable
       low and both clamp states, and the stability row stood in signoff/pending with its figure. The clamps
       have since been removed (M2).
     - stability row (every state), pending; tia_loop overload_margin_deg, held by the block row
       tia_overload_margin, unmet
   * - L3
     - The supply bench ran at dwell 2 and claimed that this bounds every dwell, but a channel is on for
       half the time there against seven eighths at dwell 14.
     - Wrong bound
     - The bench runs two whole slots at dwell 14 (mask 8'h03), from one rise of EN0 to the next. It reads
       1.255 mA at tt (signoff sim, schematic).
     - supply_current row
   * - L4
     - VM sat at 0.514 of VDD from a 284/300 um divider, with a substrate reason that the kit's rppd model
       does not bear out.
     - Costs PMOS headroom at ss_cold
     - Both halves are 300 um. benches/bias_block.sp reads VM at 0.500 of VDD at every crossing.
     - bias_block bench with `make crossings`
   * - L5
     - The 0.65 mV systematic offset was put down to curvature, which a symmetric fit of a mirror-symmetric
       circuit cannot give.
     - Unknown cause
     - No systematic offset exists. The mismatch bench with no samples reads below 1e-7 mV on four earlier
       versions and after the repairs, and the 0.65 mV came from a run that was not kept. Under
       mismatch the mean of the 128 channel offsets of 16 samples is 0.36 mV, inside the 0.26 mV standard
       error of the sample means, which the shared TIAs and bias lines spread by 1.0 mV. The design
       failure note is corrected.
     - mismatch bench with no samples (signoff sim at tt); offset row
   * - L6
     - IDLE must stay low through the 40 ns gap, but its delay was never shown, and the pull-up's comment
       said 1 uA where 80 ns needs about 2.5 uA.
     - Timing circuit unverified
     - The pull-up is now a 6/8 um copy of the PMOS tails on VH (about 0.94 uA), so the delay follows
       IBIAS and not the process. benches/idle_block.sp reads 152 to 213 ns over the locked corners and
       the crossings, at least 112 ns more than the gap. The delay has since been removed (M1).
     - idle_block bench at every crossing (table below)
   * - L7
     - A slow VDD ramp could leave a level shifter high under mismatch. The review found no fault in 48
       runs at a 1 ms ramp.
     - Not a fault
     - benches/level_powerup.sp has a 1 ms ramp with VDDD off, under 16 samples with `make crossings`.
       Y peaks at 0.155 V at worst (ff, bcs, 85 C, 3.0 V, where leakage lifts it) and at 0.022 V or less
       at every cold crossing.
     - level_powerup_slow row in benches/blocks.toml, run outside CI

Review of the model, flow and layout landing
--------------------------------------------

The landed netlists, with the extracted array, were run in cases that no bench covered. Each case below
was fixed at its cause. "The CI run" is the clean-clone run of `.ci/run` on that landing, and "signoff
sim" a single bench at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The scan stopped for 40 to 240 ns and restarted on a channel at positive full scale settled in 353 to
       602 ns at ss_cold. The old channel's turn-off kicks VL and VH, and the new channel's opposite kick
       cancels it only when it follows within 40 ns. The idle set's 150 to 210 ns delay covered no break in
       between, and a clock below about 13 MHz or an empty mask did the same.
     - Blocks settling in use
     - IDLE follows "no enable high" at once (a 5 uA pull-up on ANY, no delay capacitor), so one tail set
       conducts at every moment. The restart bench stops the scan for 20 ns, 80 ns, 240 ns, 600 ns and 2 us,
       empties the mask for 400 ns and runs the scan at 10 MHz, in one run. The CI run reads 96.5 ns at tt and 119.2 ns at worst (ss_hot) over every stop and the
       empty mask, and 96.3 ns at tt and 117.8 ns at ss_hot after the 200 ns break at 10 MHz. Settling in
       the scan reads 103.9 ns and after a long idle 119.5 ns at worst (ss_hot). The restart bench read
       526 ns at tt with the old idle set.
     - restart_settling and settling_10mhz rows of the project's own at every corner; idle_block bench at
       every crossing; array DRC, LVS and faults
   * - M2
     - The clamp loop stood at 36.1 degrees after four attempts, so the stability row was open.
     - Locked row open
     - The clamps are removed, and the TIA keeps its 80 uA first stage and 440 uA output stage, which pulls
       the output back from the rail after overload. 2.5 pF on each TIA's VM input holds the kick that the
       saturated first stage hands to VM. Four designs were run (design failure "TIA without clamps").
       The stability bench reads 63.5 degrees at worst (ss_cold, every enable low) with 65.3 degrees with
       a channel on and 65.4 degrees at full scale there, and 74.8 degrees at tt (signoff sim at every
       corner and the CI run). The overload bench adds a dwell-14 scan with channel 0 overloaded and reads
       channel 1 at the ADC's hold. The CI run reads 94.7 ns at tt and 128.8 ns at ss_cold for recovery
       after the long overload, and 0.037% at tt and 0.051% at ss_cold of the full-scale span at the hold.
       In overload the outputs come within 3 to 6 mV of VSS and 12 to 14 mV of VDD, except at ff_hot,
       where they stay 0.19 V from VDD and 0.23 V from VSS.
     - stability row (channel on at zero and at full scale either way, every enable low); overload_recovery
       and overload_hold rows of the project's own; tia_loop at every crossing
   * - M3
     - The idle set draws 52.9 uA more than a channel, because its two halves run from rail to rail.
     - Minor
     - Not changed. Its two halves sharing one path would need a node held at VM in between, a ninth bus
       in effect, which was rejected before (section below). The CI run reads 46.4 to 47.8 uA more with every
       enable low than with one channel on, a little less than before because the pull-up on ANY now
       draws about 5 uA while a channel is on.
     - idle_current row of the project's own
   * - T1
     - `make typical` stopped at the first missed row, so a new user never saw the scan, the supply or the
       start-up.
     - First command broken
     - It runs every bench of signoff/anode_mux.toml at tt, prints each figure and row, and exits with an
       error at the end naming every bench that missed or failed.
     - `make typical` on a fresh clone with an empty HOME: all 15 benches at tt in 53 min, status 0

Review of the restart and clamp-free TIA landing
------------------------------------------------

The landed circuit was run again in cases that no bench covered, where the TIAs meet the rest of the
mux. "signoff sim" is a single bench at the named corner, and "the CI run" is the clean-clone run on
that landing, with the TIAs still on their schematics (section The TIA drawn has the figures since).
Every figure is from the whole circuit with the extracted array unless the row names a block bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - A channel overloaded at 0.8 V for 2.2 us, an 80 ns stop, then a full-scale channel: 822 ns at tt and
       923 ns at ss_cold to 0.1%, and 2.6 mV left at 250 ns after an overload in a plain scan. VHT, the gate
       line of the TIAs' output stages, also fed the VL branch, and VM took 10 mV kicks.
     - Blocks settling in use
     - The VL branch has a PMOS diode of its own (VHA), and a Metal5 VSS line now separates VM from the
       enable lines in the array, where EN0 coupled 57.5 fF into VM (design failure "Overload before a
       stop"). The settling bench's chain now holds channel 1 overloaded for 2.2 us before its 80 ns stop:
       the CI run
       reads 90.6 ns at tt and 113.9 ns at ss_cold for that case, 115.0 ns at worst over every stop
       (ss_cold). benches/overload_stop.sp reads 90.7, 89.5 and 80.6 ns at tt after the 80 ns stop, the
       240 ns stop and the plain scan (`make typical`), where it read 844 ns after the 80 ns stop on the
       tree before the fix.
     - restart_settling row of the project's own (its overload_80ns case) at every corner;
       benches/overload_stop.sp for the 240 ns stop and the plain scan, outside CI
   * - N2
     - The stability bench read 59.1 degrees with every enable low at ff_wcs_cold, a crossing the
       specification's ranges allow, and the block bench did not show it.
     - Locked row missed at a crossing
     - The TIA's compensation was redone (N3). The whole-circuit stability bench is now part of `make
       crossings`, with the extracted array. It reads 76.3 degrees at worst with 10 pF (ff_bcs_hot_lv), so
       16 degrees are left at the worst crossing, and 83.5 degrees at ff_wcs_cold. `make crossings` met
       every row of benches/blocks.toml at every crossing, the stability rows at 10, 1 and 20 pF among
       them (worst 76.3, 83.3 and 64.4 degrees).
     - stability row at every locked corner; `make crossings`
   * - N3
     - With 1, 2, 5 and 20 pF on each output the loop read 45.2, 45.9, 53.9 and 66.5 degrees at ss_cold and
       42.4 degrees with 1 pF at ff_wcs_cold. The zero of Rz and Cc lay below the load's output pole.
     - Blocks use with a SAR ADC
     - Cc returns to the source of a cascode in the first-stage mirror, and Rz and the bus padding are gone
       (design failure "TIA loop with a light or heavy load"). The stability bench runs 1 pF and 20 pF as
       well as 10 pF, and both TIAs in common and differential mode (design failure "Stability read one
       loop at a time"). Over the locked corners and every crossing the worst margins are 76.3 (10 pF),
       83.3 (1 pF) and 64.4 degrees (20 pF), all at ff_bcs_hot_lv; 2 and 5 pF read 82.7 and 80.5 degrees
       at ff_hot (signoff sim). The CI run
       reads 76.4 (10 pF), 83.4 (1 pF) and 64.5 degrees (20 pF) at worst, all at ff_hot.
     - stability_light and stability_heavy rows of the project's own at every corner; tia_load_margin in
       benches/blocks.toml (1 to 20 pF, TIA alone); `make crossings`
   * - N4
     - VLT fed nothing since the clamps went, and its branch drew 10 uA.
     - Minor
     - The VLT branch and the TIA's VLT port are removed, and their 10 uA feed the VHA diode of N1.
     - bias_block bench; every whole-circuit bench
   * - N5
     - The noise bench's operating point came from ngspice's transient start.
     - Figure of unknown standing
     - With the bias of N1 the DC search converges at every locked corner (source stepping at tt), and
       benches/noise_post.py fails any run whose log shows the transient start (design failure "Noise
       operating point"). The CI run reads 10.50 uVrms at tt and 12.96 uVrms at
       ss_hot (11.3 and 14.2 in the run before, with the Miller TIA).
     - noise row (stretch) at every corner
   * - N6
     - The datasheet gave no charge drawn from the inputs at enable edges and no bound on the source
       resistance.
     - Missing interface figure
     - benches/input_charge.sp integrates each input's current through its source resistor over 1 us from
       20 ns before each edge, at zero and full-scale input. The settling bench takes the source resistance
       as a parameter. Both are in `make interface` and in the datasheet with their runs.
     - `make interface`, outside CI
   * - N7
     - `make typical` ran its 15 benches one after another, 30 to 53 minutes on a fresh clone.
     - First command slow
     - The benches run side by side in one signoff sim, one ngspice thread each, on as many cores as the
       machine has, and the run ends with one table of every row at tt. In the CI run's clone,
       `make typical` ran all 16 benches at tt in 12 min 51 s on 8 cores, with every binding row
       met and status 0, where one after another they took 30 to 53 minutes.
     - `make typical`

The TIA drawn
-------------

layout/amux_tia.py draws one TIA with the kit's PCells, on the same drawing module as the array
(layout/drawing.py). The input pair sits in a well of its own, tied to the tail as in the schematic, and
is interleaved A BB AA BB A between dummies. The mirror load is ABBA and the cascodes A BB A, each between
dummies. Rf is one rppd folded once, and Cf, Cc and the VM capacitor are cap_cmim, with Metal5 plates on
FB, OUT and VSS so that IN and k2 get the top plates. DRC is clean, LVS matches, and tia_stability reads
79.7, 81.6, 80.5 and 77.2 degrees at tt, ss_cold, ss_hot and ff_hot (signoff run of
signoff/amux_tia.toml, extracted TIA alone). The TIA's schematic alone reads 78.0 degrees at tt in the
same bench (signoff sim of benches/blocks.toml on the tree before the drawing). A planted fault that
crosses the pair's drains in the drawing is caught by LVS.

The extracted IN node carries 15.7 fF of wiring: 6.4 fF to VSS, 4.5 fF to the tail, 1.7 fF to FB
beside Cf, 1.5 fF to VM, 1.4 fF to d1, 0.2 fF to x1 and 0.1 fF to Rf's body, and none to OUT. The bus
padding of 0.2 pF that the first design carried went with the cascode compensation (N3), and the
extracted bus was measured again on this release with an AC probe on IOP at tt (the extracted array
with the schematic bias generator, 1 to 21 MHz): 164 fF with every enable low and 193 fF with a channel
on, as before. tia_loop keeps 164 fF and twice 193 fF as its two buses, and the TIA's own 15.7 fF now
comes with its extraction. No padding is needed, since the loop keeps 77 degrees at worst on the light
bus and the heavy one alike.

Two details of the extraction were checked. Magic puts the body of the rppd on a floating net with
22.5 fF to its surroundings, which the simulation then loses. The kit's rppd model carries the body's
capacitance to its bulk terminal by itself (21.9 fF for this size at tt, an AC run of the device
alone), so the extracted TIA still has it. Magic also gives no well junction, and the pair's well
(11.7 x 17.5 um) sits on the tail. benches/tia_loop_well.py adds the kit's isolation-box junction of
that size (27 fF at tt) to the extracted netlist and runs tia_loop at tt. It reads 79.737 degrees
against 79.743 without the junction (signoff run of signoff/amux_tia.toml, own row
tia_stability_well). The gap stands in signoff/pending as a tool row, with that row in its place.

Every whole-circuit bench now simulates the extracted array and both extracted TIAs. The table compares
them with the TIA's schematic (signoff sim of the stability, settling and noise benches at the four
locked corners, before on the tree before the drawing and after on this one, the array extracted in
both).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, before / after
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stability, 10 pF, degrees
     - 80.5 / 82.6
     - 83.5 / 85.4
     - 82.8 / 84.7
     - 76.4 / 78.8
   * - stability_light, 1 pF, degrees
     - 86.2 / 87.7
     - 88.4 / 89.6
     - 87.7 / 89.0
     - 83.4 / 85.1
   * - stability_heavy, 20 pF, degrees
     - 71.8 / 76.1
     - 76.9 / 79.9
     - 76.3 / 79.1
     - 64.5 / 69.5
   * - settling, ns
     - 81.1 / 82.9
     - 106.0 / 107.5
     - 103.1 / 105.0
     - 50.9 / 53.6
   * - settling after idle, ns
     - 87.6 / 89.6
     - 113.6 / 115.1
     - 111.0 / 112.9
     - 53.6 / 57.8
   * - restart_settling, ns
     - 90.6 / 92.4
     - 115.0 / 116.5
     - 112.5 / 114.2
     - 54.8 / 59.4
   * - noise, 100 Hz to 10 kHz, uVrms
     - 10.50 / 10.50
     - 9.67 / 9.68
     - 12.96 / 12.96
     - 11.64 / 11.64

The extracted TIAs settle 1.5 to 4.6 ns later and keep 2 to 5 degrees more phase margin, most with
20 pF. We have not traced either shift to one node. The schematic was the more pessimistic of the two
for the loop, and settling keeps more than 130 ns to its 250 ns limit at every corner.

Power-down and the bias generator drawn
---------------------------------------

**Power-down.** PD reaches the analog rail through a ninth amux_level, the same cell as the enables'.
A variant that wakes with its output high, so that the mux stays off until VDDD is up, was weighed and
not taken: with the plain cell the analog part starts with VDD as before, the start-up row keeps its
meaning, and PD never has to hold the mux off at power-up. In the bias generator a pass switch ties the
gate line of the NMOS copies to the reference diode, and PD opens it and grounds the line, so a bench
current that the system leaves on flows through the diode alone. Every line is pulled to its off rail,
the top of the VM divider is opened and VM is grounded. Each TIA gets an NMOS that grounds OUT, and the
idle set's enable NOR a ninth input on PD. The array, the TIA and the bias generator were drawn again
with these devices, and all three pass DRC and LVS.

The first cut pulled the lines only, and read 91 uA in standby at tt. The idle set's NOR takes its
pull-up from VH, so with VH at VDD its output floated and both inverters after it conducted (design
failure "The idle set in power-down"). VM falling through half the divider alone left the idle set's
followers drawing from VDD for microseconds after PD (design failure "VM's slow fall in power-down").
With both repaired the standby current is 2.8 nA at tt and 0.12 uA at ff_hot, and 0.098 uA at worst
over the crossings (ff_bcs_hot_lv), against 1 uA.

The wake-up is set by VH. Its 10 uA branch must slew the gates of eighteen PMOS tails by about 1 V, and
the line then settles with a time constant near 1.7 us, which the outputs' common mode follows because
any difference between the NMOS and PMOS tail currents flows through Rf. The powerdown bench reads
11.4 us at tt and 12.5 us at ss_hot, and 10.8 to 12.2 us over the crossings, against 20 us. Its post
takes each line's end from an exponential through the last three microseconds of the run, because the
lines still creep when it stops (design failure "Wake-up read against a line that still moved"). A
channel that was overloaded at 0.8 V when PD rose, and stays enabled through the sleep, is covered by
benches/powerdown_cycle.sp, outside CI, which wakes in 11.44 us at tt and 12.52 us at ss_hot (the other
corners were not run).

**The bias generator drawn.** layout/amux_bias.py draws the reference mirror in unit fingers, A B C D E D
C B A between dummies, the PMOS diodes and their copies the same way, the wide-swing replicas between
dummies, the divider as two interleaved halves of six straight rppd strips each, with a dummy strip at
each end, and the five decoupling caps as cap_cmim. The extraction keeps the segments, whose contact
heads add 0.46% to each half alike, so VM does not move. bias_startup, on the extracted bias generator
alone with its lines loaded by the gates of every block they feed, reads 6.9 to 8.0 us over the locked
corners (ss_hot worst) and 7.4 us at worst over the crossings, against 20 us. A planted fault that draws
the VL cascode's gates on VL is caught by LVS.

Against the CI run before these changes (bias generator on its schematic, no power-down), the start-up
grew from 8.43 to 9.29 us at ss_hot and the supply current fell from 1.318 to 1.297 mA at tt, while
settling, stability and noise moved by less than 0.4% at their worst corners (107.47 to 107.15 ns at
ss_cold, 78.75 to 78.69 degrees at ff_hot, 12.96 uVrms at ss_hot in both). The gain mismatch reads
0.125% against 0.141%, from the same seeds drawn over a netlist with more devices.

**Run time.** The first clean-clone CI run with all of this took 40 minutes, and its deck benches about
250 CPU-minutes. The last one, with the stability bench's shunt below, took 36 min 0 s and 239
CPU-minutes, still over the 30 minutes and 189 CPU-minutes that CI aims at. Magic's netlists keep 196
shorted dummy transistors, and without them the crosstalk bench ran about a quarter faster, but drawing
the dummies as gate poly alone broke the DC search of the model bench's array run, and that change was
taken back (design failure "Dummies in the extracted netlists"). The stability bench, whose DC search
had fallen back to ngspice's transient start at tt, sets a 100 TOhm shunt on every node as the noise
bench does.

Changes to the architecture
---------------------------

**PMOS input pairs in the VDD well.** The schematic carried each source-tied well's junction as the kit's
isolation box, which no layout can match with this signoff, and Magic extracts no well capacitance, so the
extracted array would have simulated lighter than the silicon. The pairs now sit in the channel's VDD
well, which removes the junction from the source node at the price of the PMOS body effect. The
PMOS-side transfer gate is 2.05 um long (was 2.35 um) to bring the gain back to 5 V/V at tt. The same
benches were run on the schematic before and after, with every other repair in (signoff sim, no wire
loads in either):

.. list-table::
   :header-rows: 1

   * - Figure
     - Source-tied wells
     - VDD well
   * - nonlinearity, % FS (tt, ss_cold, ss_hot, ff_hot)
     - 0.076, 0.091, 0.054, 0.008
     - 0.069, 0.078, 0.039, 0.059
   * - gain, V/V (same corners)
     - 5.03, 5.97, 4.19, 4.35
     - 5.03, 5.82, 4.14, 4.20
   * - settling, ns (same corners)
     - 69, 91, 87, 78
     - 68, 90, 85, 78
   * - settling after idle, ns (same corners)
     - 81, 107, 407, 831
     - 74, 98, 92, 86
   * - gain mismatch at tt, % (16 samples)
     - 0.131
     - 0.133
   * - offset at tt, mV (16 samples)
     - 1.70
     - 1.70

With the parkers gone, the source-tied wells made the first channel after an idle period miss the
settling limit at ss_hot and ff_hot. The idle set's PMOS sources drift after it turns off, their wells
leak to the substrate when hot, and the drift reaches VM through the followers' gate capacitance. The VDD
well removes that path.

**Idle set off the bus, without parkers.** A ninth channel with its inputs at VM on the bus was weighed,
since it would draw exactly what a channel draws. It was not taken, because every gap of a scan would
then have no DC state with the bus free of channels to judge the TIA loop in, and the bus would carry a
ninth set of drain switches. The idle set stays off the bus and draws one tail pair more than a channel.

**The array is drawn.** layout/amux_array.py draws the eight channels and the idle set in a row at a
60 um pitch (562 x 155 um), with dummy cells at both ends. The tails are interleaved ABBA and BAAB over
their rows, so each pair is common-centroid, and the input pairs are A BB A (NMOS) and A BB AA BB A
(PMOS), with shorted dummies at the ends of every row. IOP and ION run the length of the row on Metal3
between two VSS lines. The array's schematic has lost its estimated wire loads, which the extraction now
carries. The extracted bus is 152 fF on IOP and 155 fF on ION (75 and 77 fF to VSS, 60 fF between the two
lines), against the 100 fF that the schematic assumed, so the schematic was light.

With the array simulated from its layout, a slip in the channel's schematic no longer moves a
whole-circuit figure. The planted fault that wires the PMOS tail switches to EN is therefore judged by the
array's LVS, like the planted layout fault that lands channel 5's enable via on the EN4 line. The CI run
catches both.

Crossings
---------

Each block bench of benches/blocks.toml ran once on the schematic with `make crossings`, outside CI. The
crossings are slow and cold at 3.6 V (ss_cold_hv), fast and hot at 3.0 V with bcs passives
(ff_bcs_hot_lv), skewed devices when cold (sf_cold), and rppd against transistors (ss_bcs_cold,
ff_wcs_cold). ss_cold is the locked corner, for reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_cold_hv
     - ff_bcs_hot_lv
     - sf_cold
     - ss_bcs_cold
     - ff_wcs_cold
   * - VM / VDD
     - 0.500
     - 0.500
     - 0.500
     - 0.500
     - 0.500
     - 0.500
   * - NMOS / PMOS tail, uA
     - 26.0 / 25.8
     - 26.4 / 26.2
     - 26.1 / 25.9
     - 26.1 / 25.9
     - 26.0 / 25.8
     - 26.2 / 26.0
   * - channel Gm into a held bus, uS
     - 134
     - 144
     - 105
     - 141
     - 134
     - 151
   * - channel nonlinearity, % FS
     - 0.078
     - 0.086
     - 0.052
     - 0.089
     - 0.078
     - 0.104
   * - IDLE delay after the last enable, ns
     - 5.0
     - 6.0
     - 5.3
     - 5.3
     - 5.0
     - 5.0
   * - level shifter rise / fall delay, ns
     - 0.70 / 2.22
     - 0.75 / 1.95
     - 0.41 / 1.99
     - 0.56 / 1.87
     - 0.65 / 2.06
     - 0.40 / 1.62
   * - level shifter power-up peak, 5 us ramp / 1 ms ramp (worst of 16 samples), V
     - 0.025 / 0.018
     - 0.025 / 0.019
     - 0.018 / 0.155
     - 0.022 / 0.016
     - 0.030 / 0.022
     - 0.018 / 0.012
   * - TIA phase margin, zero / full-scale bus current, deg
     - 67.1 / 67.1
     - 66.8 / 66.8
     - 79.4 / 79.1
     - 64.9 / 64.9
     - 76.0 / 75.8
     - 63.3 / 63.3
   * - TIA step settling / recovery from 50 uA for 1 us, ns
     - 133 / 250
     - 133 / 258
     - 126 / 216
     - 133 / 248
     - 115 / 208
     - 133 / 251
   * - TIA current, uA
     - 516
     - 517
     - 518
     - 516
     - 517
     - 516
   * - whole-mux nonlinearity, % FS, and gain, V/V
     - 0.078, 5.82
     - 0.086, 6.28
     - 0.052, 3.81
     - 0.089, 6.15
     - 0.078, 4.77
     - 0.104, 6.59

Every block works at every crossing, and every row of benches/blocks.toml is met there. The idle set,
tia_loop and tia_step rows were run again on the TIA without clamps and the idle set without its delay,
the other rows come from the run before those changes, which did not touch their blocks. The TIA alone
recovers from 50 uA forced into its input in 208 to 258 ns. That current source drives IN to a rail,
where an overloaded channel on the bus runs out of headroom near 0.6 V from VM, and the whole circuit
recovers in 129 ns at ss_cold (overload bench). The widest gain, 6.59 V/V at
ff_wcs_cold, gives a 2.64 V differential output span, which the outputs still cover linearly (0.104% FS).
The level shifter's slow-ramp peak rises to 0.155 V only where leakage is highest (fast, hot), still
below the 0.3 V row.

The table above predates the TIA with cascode compensation, the VHA diode and the shield line.
`make crossings` was run again on them, with the whole-circuit stability bench and the linearity bench
on the extracted array, and met every row at every crossing: tia_step 116.5 ns at worst (ss_cold),
547.5 uA of TIA current, tia_load_margin 68.2 degrees, gain 3.81
to 6.59 V/V and nonlinearity 0.104% FS at worst (ff_wcs_cold).

With the TIA drawn, `make crossings` simulates the extracted TIA in its block benches and in the
whole-circuit stability and linearity benches, and met every row at every crossing again (9 min 28 s on
8 cores): stability 78.7, 85.0 and 69.5 degrees with 10, 1 and 20 pF at worst (ff_bcs_hot_lv),
tia_phase_margin 77.1 and tia_load_margin 71.0 degrees (ff_bcs_hot_lv), tia_step 117.1 ns (ss_cold),
548.1 uA of TIA current, gain 3.81 to 6.59 V/V and nonlinearity 0.104% FS at worst (ff_wcs_cold).

With the bias generator drawn and power-down in, `make crossings` simulates the extracted bias generator
too, and runs the power-down and bias start-up benches as well. It met every row at every crossing
(JOBS=4, beside other runs): stability 78.6, 85.0 and 69.4 degrees with 10, 1 and 20 pF at worst
(ff_bcs_hot_lv), tia_phase_margin 77.1 and tia_load_margin 71.0 degrees (ff_bcs_hot_lv), tia_step
117.1 ns (ss_cold), 548.1 uA of TIA current, nonlinearity 0.102% FS at worst (ff_wcs_cold), bias_startup
7.4 us (ss_cold), standby current 0.098 uA (ff_bcs_hot_lv) and wake-up 12.2 us (ff_bcs_hot_lv), with no
enable seen high. The first run of the power-down bench there stopped at four crossings with the
timestep too small, and the figures above come from the bench with a 10 ns step limit, run again at
every crossing on its own (design failure "Power-down bench step").

Model, flow and run times
-------------------------

**Channel model.** The model bench fits each channel to block runs at the same corner: the array alone
with its bus held at VM (transconductance, offset and cubic term), amux_tia alone (transimpedance and
input noise current), a full-scale current step into both TIAs with the array on the bus (settling
constant) and .noise of channel 3 into the held bus. It then runs the whole circuit with the extracted
array and compares the slopes of the least-squares lines over +-200 mV. At tt the model reads 5.02964 V/V
and the whole circuit 5.02957 V/V on every channel (0.0015%, signoff sim and the CI run). The model's
input noise from 100 Hz to 10 kHz, integrated from the block runs, is 11.30 uVrms, where the noise bench
on the whole circuit reads 11.34 uVrms at tt. The planted fault crosses channel 3's inputs at the top
level, where the block runs do not see it. In a patched copy the bench read 200% for model_gain (signoff
sim at tt), and the CI run's faults check catches it.

**Gate netlist from OpenROAD.** The supply bench's netlist of the synthesized sequencer now comes from
write_cdl with the kit's CDL (doc/failures.md has the supply pins and constants it first left open). The
supply bench reads 1.2571 mA at tt with it, as with the netlist it replaces.

**Stock flow.** flow/run_flow.sh takes the sequencer through ORFS at 50 MHz with slow and fast Liberty
corners and a 5% derate. The routed block has no violation after detailed routing, and OpenSTA on the
final netlist with the flow's extracted parasitics, one corner at a time, reads 0.139 ns (slow) and
0.168 ns (fast). Both are hold checks of the run input against its 0.2 ns minimum input delay. Setup
slack is 13.37 ns (slow) and 14.92 ns (fast).

**Run times.** The CI run before these changes took 47 minutes, 295 CPU-minutes in the spec check alone, and
the 32 mismatch runs took 132 of them. Every DC sweep on the whole circuit starts from scratch and needs
dynamic gmin stepping, because the kit's PSP devices start their internal nodes at zero and the first
Newton step runs away. Direct Newton did not converge with more iterations, with nodesets on every named
node, or with source stepping, and one sweep over all channels was slower. KLU solves the same searches in
about 60% of the time, with outputs equal to 1 nV at tt and ss_cold (mismatch sample 1, ngspice alone),
so the DC benches of the whole circuit and the model use it. The transient runs that were tried with KLU were
slower (settling at tt was stopped after 7 minutes against 4.5 without it, supply after 15.7 against
13.4), so they keep the default solver. The stability bench sweeps from 100 kHz. Taking its operating points
from ngspice's transient start alone lost the ff_hot run (doc/failures.md). It now drives the enables at
3.3 V levels without the level shifters, and the DC search converges in every state. The settling bench
failed with a 2 ns step limit (timestep too small at 5 us), so it keeps 1 ns.

With the restart bench and the dwell-14 part of the overload bench, the clean-clone CI runs took 38 min
17 s and 34 min 58 s, and their benches 240 and 213 CPU-minutes (each run's time from its first to its
last file in the run folder, one ngspice thread each), against 33 min 2 s and 189 CPU-minutes before.
Both are over their aims. The restart bench takes 43 to 47 of them and the overload bench 22 to 25 (19
before). The stability bench went from
about 28 to 15, and the settling bench from about 30 to 20, because its first channel now starts from the
idle operating point after 1 us instead of 5 us. A transient whole-circuit run costs about 14 CPU-seconds
for every enable edge and 20 CPU-seconds for every microsecond at tt (from the scan and settling runs),
and the restart bench has 30 edges in 10.9 us. signoff starts the benches of the project's own rows after
every bench of a locked row, so the restart and overload runs start 20 minutes in and end the run. The
design failure "CI over its 30-minute aim" has the options left.

The restart cases have since moved into the settling bench's chain, which starts at once, and the
stability bench injects both TIAs together. The clean-clone CI run of this release took 24 min 39 s and
its benches 157 CPU-minutes (design failure "CI over its 30-minute aim").

With both TIAs extracted, the clean-clone CI run took 28 min 3 s. The deck benches of
signoff/anode_mux.toml used 172.7 CPU-minutes and those of the TIA's and the array's configurations 10.9,
183.6 in all, counted as before. The command benches (flow, model and sequencer) add 13.8, which the
earlier counts left out. The extracted TIAs lengthen the stability and settling runs by 11 to 36%, which
fewer and wider fingers did not change (design failure "TIA fingers and run time"). Two more clean-clone runs after
small changes to the layout scripts and to benches/tia_loop_well.py printed the same figures. The last,
on the final code, took 27 min 20 s, and its deck benches used 180.6 CPU-minutes.
