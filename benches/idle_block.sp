amux_idle alone: IDLE edges after the last enable falls and after one rises, and its current in both states
.include spice/amux_bias.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vm 0 vdd 0 amux_bias

* EN3 high for 1 us, low for 2 us, then high again. 3.3 V edges of 1 ns, as from a level shifter.
ven3 en3 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
xidle 0 0 0 en3 0 0 0 0 0 vm vl vh vdd 0 amux_idle

.save v(xidle.idle) v(en3) v(vdd) i(vdd)
.control
tran 0.5n 4u 0 2n

* A failed measure keeps its old value, so each is preset out of range.
let half = v(vdd)[0]/2
let fall_edge = -1
let idle_rise = -1
let idle_fall = -1
let iddle = 1
let idd_busy = 1
meas tran fall_edge when v(en3)=$&half fall=1
meas tran idle_rise when v(xidle.idle)=$&half rise=1 td=1u
meas tran idle_fall when v(xidle.idle)=$&half fall=1 td=2.9u
meas tran idd_idle avg i(vdd) from=2.5u to=3u
meas tran idd_busy avg i(vdd) from=0.5u to=1u
if fall_edge > 0.99u and idle_rise > fall_edge and idle_fall > 3u
  let idle_delay_ns = (idle_rise - fall_edge)*1e9
  let idle_off_ns = (idle_fall - 3.0005u)*1e9
  let block_idle_ua = -idd_idle*1e6
  let block_busy_ua = -idd_busy*1e6
  print idle_delay_ns idle_off_ns block_idle_ua block_busy_ua
else
  echo "an IDLE edge was not found"
end
.endc
.end
