anode-mux VM under a DC load current, with channel 3 on, and the impedance of VM
.include benches/fixture.sp

* The shunts let the DC search converge with the TIAs extracted, as in the noise bench.
.options rshunt=1e14

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 {vddd}
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

* a front end's load on VM, positive into VM
iload 0 vm dc 0 ac 1

.control
op
let vm_op = v(vm)
print vm_op

* impedance, 1 A into VM
ac dec 10 1 100meg
set wr_singlescale
set wr_vecnames
let zvm = abs(v(vm))
wrdata $inputdir/vm_impedance.txt zvm

* the load swept at negative full scale, zero and positive full scale
* The current is the inner sweep, so each file holds one block of rows for each input. Every sweep
* starts at zero current, because a DC search that starts with VM pulled 0.3 V away fails at tt and
* falls back to ngspice's transient start.
dc iload 0 100n 2n vd3 -0.2 0.2 0.2
let vout = v(outp) - v(outn)
let vcm = 0.5 * (v(outp) + v(outn))
let vmid = v(vm)
wrdata $inputdir/vm_load_fine_in.txt vout vcm vmid
dc iload 0 -100n -2n vd3 -0.2 0.2 0.2
let vout = v(outp) - v(outn)
let vcm = 0.5 * (v(outp) + v(outn))
let vmid = v(vm)
wrdata $inputdir/vm_load_fine_out.txt vout vcm vmid
dc iload 0 4u 50n vd3 -0.2 0.2 0.2
let vout = v(outp) - v(outn)
let vcm = 0.5 * (v(outp) + v(outn))
let vmid = v(vm)
wrdata $inputdir/vm_load_coarse_in.txt vout vcm vmid
dc iload 0 -4u -50n vd3 -0.2 0.2 0.2
let vout = v(outp) - v(outn)
let vcm = 0.5 * (v(outp) + v(outn))
let vmid = v(vm)
wrdata $inputdir/vm_load_coarse_out.txt vout vcm vmid
.endc
.end
