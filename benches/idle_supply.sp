anode-mux supply current with every enable low and with one channel on
.include benches/fixture.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
xfix d0 d1 d2 d3 d4 d5 d6 d7 en0 en1 en2 en3 en4 en5 en6 en7 outp outn vm vdd vddd 0 amux_fixture
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0.1
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

* every enable low for 2 us, then channel 3 on
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 pwl(0 0 2u 0 2.001u {vddd})
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

.save v(vdd) i(vdd) i(vddd) v(xfix.xdut.enh3)
.control
tran 1n 4u 0 5n

meas tran analog_idle avg i(vdd) from=1.5u to=2u
meas tran core_idle avg i(vddd) from=1.5u to=2u
meas tran analog_busy avg i(vdd) from=3.5u to=4u
meas tran core_busy avg i(vddd) from=3.5u to=4u
* A failed measure keeps its old value, so each is preset out of range. IDLE lies inside the drawn
* array, so the state is judged from EN3, and the idle_current row bounds the current itself.
let idle_level = 1
let busy_level = -1
meas tran idle_level find v(xfix.xdut.enh3) at=1.9u
meas tran busy_level find v(xfix.xdut.enh3) at=3.9u
if idle_level < 0.1*v(vdd)[0] and busy_level > 0.9*v(vdd)[0]
  let idle_ua = -1e6*(analog_idle + core_idle)
  let busy_ua = -1e6*(analog_busy + core_busy)
  let idle_extra_ua = idle_ua - busy_ua
  print idle_ua busy_ua idle_extra_ua
else
  echo "the idle set is not in the expected state"
end
.endc
.end
