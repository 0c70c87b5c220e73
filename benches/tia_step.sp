* amux_tia full-scale steps, overload recovery, supply current and error at the edges of the range

.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vm vm 0 {vdd/2}
xrefp vht vht vddref vddref sg13_hv_pmos w=10u l=2u    ; bias block reference
iht vht 0 10u

* device under test, FB tied to OUT as at the top level
* A Newton start from zero can settle on a false solution with the bus node at an absurd voltage,
* far outside the range of the device models, so the search starts at mid-rail.
.nodeset v(in)={vdd/2} v(out)={vdd/2}
xdut in out out vm vht 0 vdd 0 amux_tia
xbus in 0 cap_cmim w=23.1u l=23.1u                      ; 0.8 pF, the slower bus
xload out 0 cap_cmim w=81.6u l=81.6u                    ; 10 pF

* bus current with 1 ns edges
* -12.5 uA to +12.5 uA and back, then +50 uA overload to 0, then -50 uA to 0
iin 0 in dc -12.5u pwl(0 -12.5u 1u -12.5u 1.001u 12.5u 2u 12.5u 2.001u -12.5u
+ 3u -12.5u 3.001u 50u 4u 50u 4.001u 0 5u 0 5.001u -50u 6u -50u 6.001u 0 7u 0)

.control
* error at the edges of the range
* The line through +-6.25 uA is taken as ideal, and the deviation with 0.75 V across Rf is the error
* at the edges of the linear range.
dc iin -6.25u 6.25u 6.25u
let vout = v(out)
let slope = (vout[2] - vout[0])/12.5u
let vmid = vout[1]
let rf_kohm = -slope/1e3
let ifull = -0.75/slope
let ineg = -ifull
alter iin dc = $&ifull
op
setplot dc1
alter iin dc = $&ineg
op
setplot dc1
let errpos = op1.v(out) - (vmid + slope*ifull)
let errneg = op2.v(out) - (vmid + slope*ineg)
let edge_error_uv = 1e6*max(abs(errneg), abs(errpos))
print rf_kohm edge_error_uv
alter iin dc = -12.5u

tran 0.5n 7u
let vo = v(out)
let idd = -i(vdd)

* levels, preset so that a missed measure is seen
let vneg = -1
let vpos = -1
let vneg2 = -1
let vlow = -1
let vzero = -1
let vhigh = -1
let vzero2 = -1
let idd_mean = -1
let peaklow = -1
let peakhigh = -1
meas tran vneg avg vo from=0.9u to=0.99u
meas tran vpos avg vo from=1.9u to=1.99u
meas tran vneg2 avg vo from=2.9u to=2.99u
meas tran vlow avg vo from=3.9u to=3.99u
meas tran vzero avg vo from=4.9u to=4.99u
meas tran vhigh avg vo from=5.9u to=5.99u
meas tran vzero2 avg vo from=6.9u to=6.99u
meas tran idd_mean avg idd from=0.5u to=3u
meas tran peaklow min vo from=3u to=4u
meas tran peakhigh max vo from=5u to=6u

* 0.1% settling after each edge
let swing = vneg - vpos
let tolerance = 1e-3*abs(swing)
let errup = abs(vo - vpos)
let errdown = abs(vo - vneg2)
let lowtolerance = 1e-3*abs(vzero - vlow)
let hightolerance = 1e-3*abs(vzero2 - vhigh)
let errlow = abs(vo - vzero)
let errhigh = abs(vo - vzero2)
let tup = -1
let tdown = -1
let tlow = -1
let thigh = -1
meas tran tup when errup=tolerance cross=last from=1u to=1.99u
meas tran tdown when errdown=tolerance cross=last from=2u to=2.99u
meas tran tlow when errlow=lowtolerance cross=last from=4u to=4.99u
meas tran thigh when errhigh=hightolerance cross=last from=6u to=6.99u

if tup > 0 and tdown > 0 and tlow > 0 and thigh > 0 and idd_mean > 0 and peaklow > 0 and peakhigh > 0
  let settle_up_ns = (tup - 1.0005u)*1e9
  let settle_down_ns = (tdown - 2.0005u)*1e9
  let settle_ns = max(settle_up_ns, settle_down_ns)
  let swing_v = abs(swing)
  let out_overload_low_v = vlow
  let out_overload_high_v = vhigh
  let out_peak_low_v = peaklow
  let out_peak_high_v = peakhigh
  let recover_low_ns = (tlow - 4.0005u)*1e9
  let recover_high_ns = (thigh - 6.0005u)*1e9
  let overload_settle_ns = max(recover_low_ns, recover_high_ns)
  let idd_ua = idd_mean*1e6
  print settle_up_ns settle_down_ns settle_ns swing_v
  print out_overload_low_v out_overload_high_v out_peak_low_v out_peak_high_v
  print recover_low_ns recover_high_ns overload_settle_ns
  print idd_ua
else
  echo "a settling measure found no crossing"
end
.endc

.end
