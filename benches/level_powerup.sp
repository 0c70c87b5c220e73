amux_level power-up: output must stay low with the enable low

.options method=gear reltol=1e-4

* analog rail first, core rail 2 us after it
vvdd_first vdd_first 0 pwl(0 0 5u {vdd})
vvddd_late vddd_late 0 pwl(0 0 7u 0 12u {vddd})
xbuf_first a_first 0 vddd_late 0 sg13g2_buf_2
xdut_first a_first y_first vddd_late vdd_first 0 amux_level
xload_first y_first 0 cap_cmim w=5u l=8u

* analog rail over 1 ms with the core rail off, as from a slow regulator
vvdd_slow vdd_slow 0 pwl(0 0 1m {vdd})
xbuf_slow a_slow 0 0 0 sg13g2_buf_2
xdut_slow a_slow y_slow 0 vdd_slow 0 amux_level
xload_slow y_slow 0 cap_cmim w=5u l=8u

* both rails together
vvdd_both vdd_both 0 pwl(0 0 5u {vdd})
vvddd_both vddd_both 0 pwl(0 0 5u {vddd})
xbuf_both a_both 0 vddd_both 0 sg13g2_buf_2
xdut_both a_both y_both vddd_both vdd_both 0 amux_level
xload_both y_both 0 cap_cmim w=5u l=8u

.control
tran 2n 15u 0 10n

meas tran y_first_max max v(y_first)
meas tran y_both_max max v(y_both)
meas tran y_first_end find v(y_first) at=15u
meas tran y_both_end find v(y_both) at=15u

let y_max_v = y_first_max
if y_both_max > y_max_v
  let y_max_v = y_both_max
end
let y_final_v = y_first_end
if y_both_end > y_final_v
  let y_final_v = y_both_end
end
print y_max_v y_final_v

* slow ramp in a run of its own
tran 0.5u 1.1m 0 2u
meas tran y_slow_peak max v(y_slow)
meas tran y_slow_end find v(y_slow) at=1.1m
let y_slow_max_v = y_slow_peak
let y_slow_final_v = y_slow_end
print y_slow_max_v y_slow_final_v
.endc

.end
