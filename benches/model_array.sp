anode-mux model: each channel of the array into a bus held at VM

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vlb vhb vht vmbias 0 vdd 0 amux_bias

* offsets in the tail gate lines, for the gain's share of a line disturbance
vlow vl vlb 0
vhigh vh vhb 0

* A stiff VM, because the bus's common-mode current would move the divider's own VM with the input.
vmid vm 0 {vdd/2}

* front end through 1 kOhm into every channel
vdiff vdiff 0 0
bp sp 0 v=v(vm)+0.5*v(vdiff)
bn sn 0 v=v(vm)-0.5*v(vdiff)
rp0 sp inp0 1k
rn0 sn inn0 1k
rp1 sp inp1 1k
rn1 sn inn1 1k
rp2 sp inp2 1k
rn2 sn inn2 1k
rp3 sp inp3 1k
rn3 sn inn3 1k
rp4 sp inp4 1k
rn4 sn inn4 1k
rp5 sp inp5 1k
rn5 sn inn5 1k
rp6 sp inp6 1k
rn6 sn inn6 1k
rp7 sp inp7 1k
rn7 sn inn7 1k

* enables at the 3.3 V level
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

* bus lines held at VM, currents into the array
vbusp vm iop 0
vbusn vm ion 0
xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ en0 en1 en2 en3 en4 en5 en6 en7 0 iop ion vm vl vh vdd 0 amux_array

* gmin, tolerances and solver as in the mismatch bench
.options reltol=1e-6 vntol=1e-9 gmin=1e-15 klu
.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdd)
set level = $&high
foreach index 0 1 2 3 4 5 6 7
  alter ven{$index} dc = $level
  dc vdiff -0.2 0.2 0.01
  let ibus = i(vbusp) - i(vbusn)
  wrdata $inputdir/model_array_{$index}.txt ibus
  alter ven{$index} dc = 0
end

* channel 0 at +-175 mV with each line 1 mV low, as built and 1 mV high
alter ven0 dc = $level
foreach line vlow vhigh
  dc vdiff -0.175 0.175 0.35 {$line} -1m 1m 1m
  let ibus = i(vbusp) - i(vbusn)
  wrdata $inputdir/model_array_{$line}.txt ibus
end
.endc
.end
