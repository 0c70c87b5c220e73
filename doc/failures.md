# Design failures

Each entry is a failure met while designing anode-mux, with its cause and the fix that went in. A figure
comes from the schematic unless its note says that the extracted array was simulated. "signoff sim"
names a single bench run at one corner, and "the CI run" is the `signoff run signoff/anode_mux.toml`
that the README's table comes from.

## Channel gain at half the target

With the transfer gates at the plan's sizes (NMOS side 1/9 um, PMOS side 1/3.4 um), one channel gave a
differential gain of 2.4 V/V instead of 5 at tt. That was a scratch DC bench of one channel and the bias
block, with the bus lines held at VM by sources, run with signoff sim. Its operating point showed 41 kOhm
for the NMOS-side gate and 67 kOhm for the PMOS-side gate, against the 28 kOhm that the plan assumed. The
NMOS pair also sees body effect, which raises its share of the degeneration. The gates are now 2/9 um
(NMOS side) and 2/2.35 um (PMOS side). The wider gates also halve the gain error from the 3 nm width
spread. The linearity bench of the CI run reads 5.06 V/V at tt.

## Operating point lost in the whole circuit

With every channel off, the operating point of the whole mux failed to converge ("timestep too small" on the
PMOS well diode of an off channel, settling bench, signoff sim at tt). An off channel's pair sources and
drains floated, tied only through off switches. A simulator shunt (rshunt 1e10) made it converge but pulled
those nodes to ground, which is not where leakage leaves them, so it would have faked the turn-on
transient. Each channel now parks its NMOS pair sources at VSS and its PMOS pair sources at VDD while it is
off. The operating point converges without any shunt, and every turn-on starts from the same state.

## First channel after an idle period

With run low for 5 us and then a full-scale channel enabled, the output took 1.53 us to settle to 0.1%
(settling bench, signoff sim at tt). The off tails sit in triode with their drains at the rail. When they
turn on, their channel charge changes and kicks VL up and VH down by about 10 mV, which the same run shows
on VL and VH. The tail gates load those lines with tens of picofarads, so they recover in about 1 us, and
the gain follows them through the 2/gm share. In a scan the old channel's opposite kick cancels the new
one's, which is why the normal settling case did not show it. The array now has an idle tail set
(amux_idle) that conducts whenever no enable has been high for about 80 ns. It turns off with the next
enable, so its kick cancels the channel's. The CI run reads 106 ns at tt and 138 ns at ff_hot, held by the
project's own row settling_after_idle.

## Sweeps that converged loosely

The three-point DC sweeps of the mismatch bench showed a 4.7 mV systematic offset with no mismatch at all
(signoff sim at tt with no samples), and the two halves of the transfer curve differed by 8%. Operating
points taken one at a time were exactly symmetric. With the default tolerances ngspice accepted the sweep
points before the TIA loops had converged. The DC benches now run at reltol 1e-6 and vntol 1e-9.

An earlier version of this note went on to put a remaining 0.65 mV systematic offset down to the
curvature of the transfer. That cannot be, because a mirror-symmetric channel with two equal TIAs has an
odd transfer, and the symmetric three-point fit of an odd transfer has no intercept. The figure does not
come back either. The mismatch bench with no samples (signoff sim at tt) reads an offset below 1e-7 mV on
four earlier versions of the project (back to the one that first carried this note) and after the
repairs of the array, and below 0.001 mV even with the bench's own tolerances removed. Under mismatch the mean offset over the 128 channels of 16 samples at tt is 0.36 mV, inside
the 0.26 mV standard error of the 16 sample means. Those means spread by 1.0 mV because the two TIAs and
the bias lines are shared by every channel of a sample. The 0.65 mV came from a run that was not kept,
and the landed circuit has no systematic offset.

## Whole-circuit runs stalled at the first enable edge

Runs with the sequencer in d_cosim stopped with "timestep too small" exactly at the first enable event
(settling bench, signoff sim at tt), while the same edge from an analog source passed. d_cosim cannot roll
back its Icarus model, so the run cannot back up across an event. The whole-circuit decks now limit the
step to 1 ns, and with that limit the runs pass at every corner. A first attempt that copied the compiled
model into the run folder also failed silently, because d_cosim opens it relative to the working folder
at the start of the run. The decks now move to the project root first.

## TIA phase margin with the real array

The TIA was compensated for 0.5 to 0.8 pF on its input and kept 84 degrees at ss_cold in its own bench
(benches/tia_loop.sp). With the real array on the bus, the stability bench read 52 degrees at ss_cold and
62 at tt in the first whole signoff run, with the crossover near 70 MHz. The array's bus (drain switches,
wiring and the TIA's own input) is lighter than the compensation assumed, so the feedback factor stays high
to a higher frequency. A fixed 0.2 pF cap_cmim on each TIA input brings the margin to 68 degrees at
ss_cold and 78 at tt in the CI run. Settling at ss_cold improved from 99 ns (first whole run) to 82 ns
(CI run) because the loop rings less.

## Start-up stalled on the well junction

The start-up bench stopped with "timestep too small" at ss_hot and ff_hot about 0.4 us into the VDD ramp
in the first whole signoff run, on the internal node of a PMOS well's junction diode. That diode was the
kit's n+ antenna diode, sized to 45 fF, whose model is made for reverse bias and carries a 0.7 us transit
time. The well junction now comes from the kit's isolation-box model with the box tied to the well, which
leaves only its well-to-substrate diode, with no transit time. The CI run reads 8.2 us worst (ss_hot).

## Supply bench too long for CI

The supply bench first ran one frame at dwell 14 (2.65 us) with the synthesized sequencer on about 2,100
kit transistors, and it had not finished after 19 minutes at tt. It then ran one frame at dwell 2 and
claimed that this bounds every longer dwell because the enables switch most often there. That claim was
wrong. A channel draws about 50 uA and is on for 2 of every 4 cycles at dwell 2 but for 14 of every 16 at
dwell 14, so the short dwell reads low. The bench now runs two whole slots at dwell 14 (mask 8'h03, 640 ns
from one rise of EN0 to the next), which takes about 10.5 minutes at tt.

## Idle set conducting against its parkers

A DC run of the whole mux at tt read 1,279 uA from VDD with every enable low and 1,652 uA with one
channel on. The idle set's followers have their drains on the rails and no drain switches, and while
IDLE was low its parkers pulled the followers' sources to the rails, so every follower conducted against
its parker for as long as a channel was on. The parkers are gone. With the switches open the followers
now hold their own sources a threshold below VM (above it on the PMOS side) and carry only leakage.
benches/idle_supply.sp reads 1,278.5 uA idle and 1,226.5 uA with a channel on at tt (signoff sim), and
the supply bench reads 1.255 mA over two slots at dwell 14 (signoff sim at tt), down from 1.67 mA.

## Idle set without parkers in source-tied wells

With the parkers removed and the PMOS input pairs still in wells tied to their sources, the first
channel after an idle period took 407 ns to settle at ss_hot and 831 ns at ff_hot (settling bench,
signoff sim, schematic). When the idle set turns off, its followers' sources drift to the level that
leakage sets, and the PMOS sources carry the 45 fF well junction, which leaks at hot. That slow drift
reaches VM through the followers' gate capacitance, and VM is the TIAs' reference. With the PMOS pairs in
the VDD well (the architecture change in the design review) the same runs read 92 ns at ss_hot and 86 ns
at ff_hot.

## VM above mid-rail

The VM divider was 284 um over 300 um of rppd, on the grounds that the upper half sits higher above the
substrate. The kit's rppd model has a negligible substrate term, so VM sat at 0.514 of VDD, 41 to 49 mV
above mid-rail, and took that much headroom from the PMOS side at ss_cold. Both halves are now 300 um,
and benches/bias_block.sp reads VM at 0.500 of VDD at tt (signoff sim).

## Clamp loop below 60 degrees

benches/tia_loop.sp reads 39 to 41 degrees of phase margin with 50 uA of overload on the bus, so that one
clamp conducts (signoff sim at tt and ss_cold), and the whole-circuit stability bench reads 33.5 degrees in
that state at tt. A conducting clamp is a common-gate stage from FB into IN. Its drain is high-impedance,
so it adds its 114 uS to the feedback factor and nothing to the load of IN, which raises the loop gain
about fivefold up to 45 MHz and takes 50 degrees at the crossover. The NMOS clamp's replica also takes its
current from VHT, which carries OUT through the large source device, and that makes a second loop near
5.75 MHz. Four changes were tried, each on tia_loop and tia_step over the block corners:

1. A 1 pF cap from each clamp gate to IN gave 45 to 51 degrees, with settling up to 342 ns.
2. A PMOS follower on IN driving the clamp gates gave 33 to 40 degrees.
3. More degeneration alone gave 54 degrees at 20.8 kOhm, with the low clamp's output at 0.09 V, at the
   rail, and an earlier onset with 15.6 kOhm gave 57 to 66 degrees with 19.5 mV of clamp error at ss_hot.
4. Each clamp gate bootstrapped to FB by cap_cmim (0.2 and 0.4 pF), with 10.4 and 13 kOhm of
   degeneration, Cc of 2.05 pF and a mirror of its own for the NMOS replica, gave 60.2 to 83.7 degrees at
   every block corner and 61.9 degrees worst in the whole-circuit stability bench. It broke settling. The
   bootstrapped gates follow every output step and relax through their 100 kOhm replica nodes, and their
   gate-drain capacitance hands that charge to IN, which leaves a tail of about 1% with a time constant
   near 170 ns. The settling bench read 245 ns at ss_cold on the schematic (signoff sim) and 284 ns with
   the extracted array in a full signoff run, against 90 ns before.

The amplifier went back to its first design, and the clamp state stood open in signoff/pending with its
best figure (36.1 degrees at ss_cold, extracted array). The section below has the design that replaced
the clamps.

## First point of a sweep on the extracted array

With the extracted array, benches/array_linearity.sp read 0.19% FS at tt where the schematic read
0.069%, and the whole-circuit linearity bench the same (signoff sim). The error sat on the first point of
each sweep alone, whichever end the sweep started from, where VH came out 4 mV high and the bus 0.6 uA
off. That point is the only one found from scratch, through gmin stepping, and the other points start from
their neighbours. With gmin lowered to 1e-15 S in the DC benches the first point agrees with the others,
and both benches read 0.069% FS at tt.

A related fault of the bench itself showed up on the way. The array and channel benches first held the
bus at the bias block's own VM, which the bus's common-mode current moved by up to 150 mV with the input.
They now hold the bus and VM with a source of their own.

## Start-up run near its time limit on the extracted array

With the extracted array in place, the start-up bench took 12 to 16 minutes a corner in a loaded CI run,
against the 20 minutes that signoff allows it (97 s on the schematic). The sequencer's d_cosim clock had
held the step at 1 ns over the whole 25 us, although the sequencer sits in reset and its outputs never
move. The bench now drives the enable buffers from 0 V, which is what the sequencer gives in reset, and
lets the step grow to 5 ns. It reads 7.45 us at tt in about 3 minutes under the same load (signoff sim),
where the 1 ns run read 7.45 us too.

## Gate netlist without supplies

The supply bench's gate netlist now comes from OpenROAD's write_cdl with the kit's CDL as masters
(flow/gates_cdl.tcl). The first netlist left every cell's VDD and VSS on nets named _unconnected_N,
because a Yosys netlist has no supply nets. The script now creates VDD and VSS as ports, connects the
cells' supply pins to them with global_connect, and stops if any cell input is still open. The same
check found two more slips. OpenROAD's Verilog reader turned a 1'b1 pin connection into a floating net,
and left a port that Yosys drove through an assign unconnected. Synthesis now maps constants to
sg13g2_tiehi and sg13g2_tielo and buffers nets joined by assign. write_cdl also writes the ports in
alphabetical order, with VDD and VSS last, so the sequencer's instance line in benches/supply.sp follows
that order and must be checked whenever the RTL's ports change. With the new netlist the supply bench
reads 1.2571 mA at tt (signoff sim), where the old one read 1.257 mA.

## Stability operating points from the transient start

To save CI time, the stability bench first took every operating point from ngspice's transient start
alone (optran with gmin and source stepping off), which it already fell back to at tt. At tt and ss_cold
the phase margins moved by less than 0.1 degree, but the CI run then lost ff_hot, where the transient
start stopped with "timestep too small" at node ibias, and ss_hot read 44.98 degrees with a clamp
conducting where the DC search had given 45.35. With dynamic gmin stepping first and the transient start
after it (optran 0 1 0), ff_hot and ss_hot came back (38.43 and 45.35 degrees, signoff sim), but at tt the
transient start then failed after the failed search. The bench is back on ngspice's full chain of
searches at every corner, which converged everywhere in the CI runs before, and keeps only the AC sweep
from 100 kHz and the enable level read without an operating point.

## CI over its 30-minute aim

The first clean-clone CI run with the model and the flow took 47 minutes, and its benches used
295 CPU-minutes, 132 of them in the 32 mismatch runs. Every DC sweep of the whole circuit starts from
scratch and needs dynamic gmin stepping, because the kit's PSP devices start their internal nodes at zero
and the first Newton step runs away. More Newton iterations, nodesets on every named node, spice3 gmin
stepping, source stepping and one sweep over all channels were each no faster. KLU in the DC benches, the
model bench's decks side by side, and the stability sweep from 100 kHz brought the benches down to
189 CPU-minutes, and the last clean-clone run took 33 min 2 s. What is left is the supply bench (16
minutes at tt). In these runs signoff started the benches in the order of the rows in the locked limits,
so the supply bench started 14 minutes into the run and ended it. Taking the stability bench's operating points from the
transient start alone would have freed its slots earlier, but it lost the ff_hot run (section above). A
2 ns step limit in the settling bench stopped with "timestep too small" at 5 us at tt, so it keeps 1 ns.

The restart bench and the overload bench's dwell-14 scan pushed the clean-clone runs to 38 min 17 s and
34 min 58 s, and their benches to 240 and 213 CPU-minutes (in the first: restart 47, overload 25,
mismatch 57, scan 23, supply 21, settling 20, stability 15). The stability bench's DC search without level shifters and the settling bench's start from
the idle operating point saved about 23 CPU-minutes, which did not cover the new runs. signoff starts the
benches of the project's own rows after every bench of a locked row, so the restart and overload runs
start about 20 minutes in and set the end of the run. What is left to try, each with a run to show it
holds the same case: fewer enable edges in the restart bench (each restart can go from the channel that
stopped to the other one by changing the mask during the stop, which halves the edges), restart
windows at dwell 14, and a shorter overloaded slot in the overload bench once a run shows that the
next channel recovers from it no faster than after 2.2 us.

The restart bench's cases now run in the settling bench's chain, which a locked row uses, so signoff
starts it at once. The settling bench's first three slots give the final values of both channels, which
saves the restart bench's own 2 us tail and its start, and the overload before a stop takes one of the
existing stops rather than a case of its own. The chain is 18.7 us long and takes 7 to 14 CPU-minutes
a corner. The stability bench injects both TIAs in every run and leaves out negative full scale, which
pays for its two modes and three loads (36 operating points a corner against 16 before). The clean-clone
CI run then took 24 min 39 s, and its benches 157 CPU-minutes (settling 41.5, mismatch 39.3, stability
19.6, scan 13.3, overload 13.2, supply 11.7). Both configurations are signed off side by side by
`make signoff`.

## TIA without clamps

The clamps were taken out of the TIA, so that every loop in use is the amplifier with Rf and Cf around
it. Four more designs were run, each with the whole circuit and the extracted array (signoff sim):

5. No clamps, with the first stage's tail and the output stage at half current (40 and 220 uA). The
   stability bench read 72.4 to 77.8 degrees at tt over a channel on, full scale either way and every
   enable low, but overload recovery took 234 ns at tt. Without clamps the outputs go to the rails
   (3.27 V and 2 mV at tt), and the low output must come back on the output stage's pull-up alone,
   220 uA into 10 pF.
6. The tail back at 80 uA, the output stage at 220 uA. Overload recovery took 184 ns at tt, so the
   output stage keeps its 440 uA. ss_cold was not run.
7. Both at full current (80 and 440 uA). Stability read 63.7 degrees at ss_cold (every enable low) and
   74.9 to 81.4 degrees at the other corners, and overload recovery 95 ns at tt, but 261 ns at ss_cold
   (346 ns with the old idle set). The output came within 4 mV in 150 ns and then crept in over 1 us.
   VM fell by 33 mV as the overloaded channel turned off and came back through its 78 kOhm divider and
   5.4 pF. In overload the first stage's output x1 and the tail swing by 1 to 2.6 V, and the reference
   transistor, in triode, carries that charge into VM through its gate. With VM held by 1 nF in a
   trial, the same run read 127 ns.
8. The design of 7 with 2.5 pF of cap_cmim on VM in each TIA. Overload recovery reads 129 ns at
   ss_cold (128 ns with 5 pF), and the dwell-14 scan reads the next channel within 0.051% of the
   full-scale span at the ADC's hold.

Design 8 stands. The block benches tia_loop and tia_step read it at every crossing (doc/design_review.rst).

## Stability operating points without clamps

Without clamps, the stability bench's operating point with a channel on no longer converged at tt. Dynamic
and true gmin stepping and source stepping failed after 5.5 minutes, and ngspice's transient start then
stopped with "timestep too small". The transient start alone with 10 ns steps over 10 us (optran 0 0 0 10n
10u 0) converged in signoff sim at every locked corner, but in the full signoff run one of the sixteen
operating points at tt failed at node enh0, a level shifter's output. The 10 us start was also not settled
(1.6905 V on the outputs where 20 us gave 1.6641 V). The level shifters are outside both loops, so the
bench now drives the enables at 3.3 V levels directly. With the latches gone the DC search converges in
every state at every corner (dynamic gmin stepping), gives 1.6641 V on the outputs at tt as the 20 us
transient start does, and each corner takes 3 to 5 CPU-minutes against 4 to 11 before.

## Settling after a stop of the scan

The idle set turned on about 180 ns after the last enable fell, so that it would stay off through the
40 ns gap of a 50 MHz scan. Any longer break left the bias lines on their own. The old channel's turn-off
kicks VL by -8 mV and VH by +6.5 mV, and these recover over 0.5 to 1 us. In a scan the new channel's
opposite kick comes 40 ns later and cancels them. After a stop of 40 to 240 ns, a scan clock below about
13 MHz or a spell with an empty mask, the new channel's kick met a half-recovered line instead. The new
restart bench read 526 ns at tt with the old idle set, worst after a 240 ns stop, and 446 ns for the
channel that follows a 200 ns break at 10 MHz (signoff sim, extracted array). IDLE now follows "no enable
high" at once. The pull-up on ANY is an 8/2 um copy of the PMOS tails (about 5 uA) and the 96 fF delay
capacitor is gone, so IDLE rises 5 to 6 ns after the last enable falls (idle_block on the schematic,
tt, ss_cold and ff_hot) and one tail set conducts at every moment. The restart bench then read 106 ns at
tt after every stop and 105 ns at 10 MHz (signoff sim, extracted array, TIA still with its clamps), and
96.5 and 96.3 ns in the CI run with the TIA of the section above.

## make typical stopped at the first miss

`make typical` ran the benches one after another and stopped at the first one that missed a row, so on a
fresh clone the stability bench's open row hid the scan, the supply and the start-up. It now takes the
bench list from signoff/anode_mux.toml, runs every bench, and exits with an error only at the end,
naming every bench that missed a row or failed.

## Overload before a stop

A channel overloaded at 0.8 V for 2.2 us, then a stop of 80 ns and a negative full-scale channel, took
844 ns at tt to settle (benches/overload_stop.sp on the tree before the fix, signoff sim, extracted
array), and the same tail followed an overloaded channel in a plain scan (2.6 mV at 250 ns). Two
causes were found.

1. The VL branch and its cascode bias took their current from VHT, the gate line of both TIAs' output
   stages. As the outputs left the rails VHT fell by 25 mV, and VL followed by 4 mV over 200 ns and
   came back over 1 us. The VL branch now has a PMOS diode of its own (VHA, 10 uA), paid for by the
   VLT branch, which fed nothing since the clamps went. The same case then read 96.8 ns at tt and
   89.9 ns at ss_cold, and VL moved by less than 0.07 mV.
2. VM was still 10 mV low 250 ns after the edge, which left 0.53 mV of error at ss_cold. Probes on
   each VM pin in a scratch deck showed the array taking 165 fC out of VM at every edge of channel 0.
   In the layout EN0 ran on Metal5 0.5 um from VM along the whole row, 57.5 fF in the extraction, where
   every other enable coupled 0.07 fF. Three fixes were run at ss_cold against the settled output:
   a divider of 2 x 39 kOhm (32 uA more) left 0.28 mV, four times the VM decoupling (21.6 pF, start-up
   12.4 us) left 0.24 mV, and a Metal5 VSS line between VM and the enables left 0.20 mV, with EN0 to VM
   at 0.06 fF. The shield costs no area or current and stays. What is left is the net charge of the two
   TIAs' reference inputs (0.18 mV at ss_cold, 0.02 mV at tt).

The case now stands in the settling bench's chain, and benches/overload_stop.sp (outside CI) runs the
80 ns and 240 ns stops and the plain scan after an overload.

## TIA loop with a light or heavy load

The nulling resistor of the Miller TIA sat far above 1/gm2, so the zero of Rz and Cc lay below the
output pole. Above that zero the loop gain goes as gm1 Rz gm2 / (s CL), so the crossover moved up as
the load fell, to about 210 MHz with 1 pF. The whole-circuit stability bench read 45.2 degrees at
ss_cold with 1 pF, 42.4 degrees at ff_wcs_cold, and 59.1 degrees with 10 pF at ff_wcs_cold. The TIA now
has a cascoded NMOS mirror and takes Cc (1.45 pF) from the output to the cascode's source, so the
output pole scales with Cc over the capacitance at that node rather than with 1/CL. The nulling
resistor and the 0.2 pF of bus padding are gone, and each TIA draws about 30 uA more. The stability
bench now reads 76.3 degrees at worst with 10 pF, 83.3 with 1 pF and 64.4 with 20 pF, at
ff_bcs_hot_lv in each case (signoff sim at the locked corners and every crossing).

## Stability read one loop at a time

The stability bench injected into one TIA's loop at a time. The two TIAs share VM and VHT, and VHT
carries the gates of both output stages, so the pair has a common-mode loop and a differential-mode
loop with different margins, and one loop at a time reads between them. With the Miller TIA at tt it
read 74.8 degrees, where the common mode read 70.4 and the differential mode 78.7 (signoff sim, every
enable low). The bench now injects both TIAs in every run, in phase and in antiphase, and takes the
worse. Negative full scale is positive full scale with the TIAs swapped, so it is not run again. The
block bench tia_loop had the same coupling through one shared VHT reference (60.4 degrees against
63.8 with a reference for each amplifier, Miller TIA, 1 pF) and now gives each amplifier its own.

## TIA block benches on a false operating point

With an ideal current source into IN, the block benches tia_step and tia_loop sometimes converged on a
point with IN near 1e15 V, which gave 1201 kOhm for Rf at ff_wcs_cold and a failed transient at
sf_cold. tia_step now starts from a mid-rail nodeset and tia_loop skips the first direct iteration
(noopiter). All nine corners of benches/blocks.toml run clean since.

## Input charge at the default tolerance

The first input charge bench switched channels 0 and 1, and channel 0's edges kicked VM by 18 mV
(the coupling above), so it moved to channels 3 and 4. At the project's reltol of 1e-4 the charge
depended on the step limit (25.66 to 26.37 fC for 2 ns down to 0.1 ns at tt). At 1e-6 it reads
26.46 fC with 2 ns and 0.5 ns steps alike, and 1e-7 reads 26.49 fC, so the bench runs at 1e-6.

## Noise operating point

The noise bench took its operating point from ngspice's transient start on the tree before the VHA
change, because gmin and source stepping both failed at tt. With the VHA diode the DC search converges
at every locked corner (source stepping at tt, dynamic gmin elsewhere), with the same 11.337 uVrms
at tt. Driving the enables at 3.3 V directly, nodesets and more iterations did not move tt off source
stepping. benches/noise_post.py now fails a run whose log shows the transient start.

## Two DC solutions of the idle set

With a channel on, the idle set's switches are open and its followers' sources float on leakage.
The DC search of the whole circuit can land with those nodes near 1.85 V or near 0.33 V, and OUTP then
rests at 1.664 or 1.687 V at tt. The transient benches start from the DC point with every enable low,
where the idle set conducts and those nodes are driven. The stability bench's operating points with a
channel on can land on either, and its margins were not compared between the two. This is not changed.

## Supply bench stopped at a clock edge

After the shield line changed the array's extraction, the supply bench stopped 230 ns into its run at
tt with "timestep too small" in the kit buffer that drives the clock (`make typical`). Its sources had
100 ps edges. With 200 ps edges on the clock, reset and run sources the bench reads 1.3165 mA at tt,
and with 100 ps edges and a 0.1 ns first step it reads 1.3164 mA (signoff sim, both). The sources now
have 200 ps edges.

## TIA layout, first draws

The first draw of layout/amux_tia.py failed DRC and LVS in four places. The source rows were 20 um deep
with their tie on one side, so their far edge lay 20.6 um from it (LU.a). A second VDD tie now runs past
the bars of each source row. The M4 strap from Cc's Metal5 plate to the output ran over the M4 landing
of k2, which shorted Cc (LVS found two capacitors of three), and it now leaves at a height of its own.
The VM landing was stacked up to Metal4 with no Metal4 above it (M4.c1), and the TopMetal1 tab of Cc
reached 30 nm past the plate's own TopMetal1 (TM1.a). The first LVS also showed the IN label on bare
Metal1 past the end of the bar, and Cf's plates the other way round from the schematic, whose first
terminal is the top plate.

## TIA fingers and run time

The first clean draw had 80 transistors in each TIA once extracted, one for each finger and dummy,
against 11 in the schematic. With both TIAs extracted, the stability and settling runs took about 20 to
25% longer at tt, ss_hot and ff_hot (signoff sim at the four locked corners, against the same benches
with the TIA's schematic). Scaled from the 157 CPU-minutes of the last CI run, that would have taken a
CI run's benches to about 190, over their 189. The rows were redrawn with wider fingers where LU.a
allows it (18.75 um for the output NMOS, 15 um for the input pair and 27.5 um for the PMOS sources,
which now have a tie on each side), and the output rows lost their dummies, which matched nothing. The
extracted TIA now has 56 transistors, but the run times did not move: settling at tt took 8.4 minutes
with 80 transistors and 8.3 with 56, against 6.7 with the schematic, and stability and settling now
take 11 to 36% longer at the four corners than with the schematic. The cause was not found. The CI run
with the extracted TIAs used 183.6 CPU-minutes in its deck benches, counted as before, so it stays
under 189, but by less than before.

## Rf in segments and the DC search

Rf was first drawn as five straight rppd segments in series, with the schematic split the same way, so
that the layout needed no bend. The noise bench's DC search then failed at tt on the schematic as well as
on the extracted TIA (gmin and source stepping both), where one 155.5 um rppd had converged by source
stepping. Rf is now one rppd folded once (b=1, 2 x 77.1 um), which the extraction reads back with the
same length and bend. With the TIAs extracted, the search at tt still failed, and it converges with a
100 TOhm shunt on every node (.options rshunt=1e14 in benches/noise.sp). The noise at tt reads 10.504
uVrms with the shunts, against 10.506 uVrms from the transient start without them (ngspice alone on the
signoff sim run folder).

## The idle set in power-down

The first power-down pulled every bias line to the rail that turns it off, and the standby current read
91 uA at tt (powerdown bench, transient). Splitting VDD by block put all of it in the array. The pull-up
of the idle set's wired NOR takes its gate from VH, so with VH at VDD and every enable low nothing drove
ANY, which floated to mid-rail, and both inverters after it conducted. The NOR got a ninth input, an
NMOS on PD, which holds ANY low in power-down, so IDLE is low and the idle set is off. The array was
redrawn with it, and the standby current fell to 2.6 nA at tt.

## VM's slow fall in power-down

With the divider cut at the top, VM fell through the lower half alone, about 2 us for each e-fold with
13 pF on it. Until it was down the followers of the idle set, whose drains sit on VDD, drew from VDD,
and the standby current still changed by a factor of four across the window. VM is now grounded by an
NMOS on PD in the bias generator.

## Wake-up read against a line that still moved

The wake-up was first counted against each line's value at the end of the run. VH settles with a time
constant of about 1.7 us at ss_hot (the gates of eighteen 160/8 um tails on a 10 uA branch), and the
outputs' common mode follows it, because a tail current error flows through Rf. Two runs ending 3 us
apart then read 11.9 and 12.2 us. The post now takes each line's final value from an exponential through its last
three microseconds, and runs of 22 and 25 us agree within 10 ns (12.525 and 12.517 us at ss_hot).

## A mismatch sample without a DC point

With power-down in and the bias generator extracted, mismatch sample 7 at tt lost the DC point of
channel 6 (gmin, source stepping and the transient start all failed) in a `make typical` run. The bench
started only VM and the outputs at mid-rail. Starting the bus nodes IOP and ION there as well found the
point, with outputs equal to 2e-8 V to a run with 100 TOhm shunts, and all 32 samples of the next runs
converged.

## Power-down bench step

A 20 ns step limit halved the power-down bench's run time, and it passed at the four locked corners, but
at ff_wcs_cold and sf_cold ngspice stopped with the timestep too small at IBIAS (once during the VDD ramp
and once 0.47 us after PD fell). A 1 pF capacitor and 1 GOhm on the pin did not help. With 10 ns the
bench runs at every locked corner and every crossing, in about 60 CPU-seconds a corner.

## Dummies in the extracted netlists

With the bias generator extracted and power-down in, the clean-clone CI run took 40 minutes and its
deck benches about 250 CPU-minutes, against 27 minutes and 181 before. Every whole-circuit bench ran
25 to 60% longer, and the stability bench at tt fell back to ngspice's transient start 24 times. LVS drops
shorted dummy transistors, but Magic's netlist keeps them, 196 in all (180 in the array), and one dummy
in each cell carries the diffusion of a whole rail (up to 20 mm of perimeter). The crosstalk bench at tt
took 113 s with the extracted cells, 98 s with the bias generator's dummies removed by hand and 85 s with
every dummy removed (ngspice alone on copies of the CI run's folder, four at once). Drawn as gate poly
alone, tied to the rail, the dummies extracted as wiring, DRC and LVS stayed clean, and the crosstalk
bench took 76 s with its figures unchanged to 3e-9 of the span. A clean-clone run on that layout was
stopped after 18 minutes, when its finished benches pointed to about 198 CPU-minutes. A 100 TOhm shunt
on every node then cut a mismatch DC sweep from 54 to 35 s. But the model bench's run of the array
alone no longer found its first operating point (gmin and source stepping failed, and the transient
start ended in NaN after 7 minutes, with the shunt, with nodesets on the bias lines and with the
default gmin alike), so the dummies went back to transistors and the mismatch bench kept its old
options. What is left of it is the stability bench's shunt, with which its DC point at tt converges by
gmin stepping in 20 s, with VH 3.8 mV from where the transient start had left it. CI stays over its 30
minutes and its benches over their 189 CPU-minutes, and the cause of the array run's failure without
the dummies was not found.
