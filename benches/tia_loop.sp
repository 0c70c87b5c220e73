* amux_tia loop gain, Tian probe between OUT and FB, with the extracted array's bus and twice it, at zero and full-scale bus current, for ADC loads of 1 to 20 pF

* Every operating point starts with gmin stepping. A plain Newton start can settle on a false
* solution with the bus node at an absurd voltage, far outside the range of the device models.
.options method=gear reltol=1e-4 noopiter

* supplies and references
vdd vdd 0 {vdd}
vm vm 0 {vdd/2}

* Bus loads. The extracted array presents 0.164 pF with every enable low and 0.193 pF with a
* channel on (an AC probe on IOP at 1 to 21 MHz, tt). The light bus is the lighter of the two, the
* heavy bus twice the heavier.
* Output loads. A SAR ADC holds 10 pF on the output while it tracks and lets go of it while it
* converts, so the loop must also stand on the wiring alone. Each bus is run with 1, 2, 5, 10 and
* 20 pF.
* Each amplifier has a VHT reference of its own. A shared one would carry the injected signal from
* one loop into the others through the output stages' gates.

* light bus, 0.16 pF
xreflight1 vhtlight1 vhtlight1 vdd vdd sg13_hv_pmos w=10u l=2u
ihtlight1 vhtlight1 0 10u
xlight1 inlight1 fblight1 outlight1 vm vhtlight1 0 vdd 0 amux_tia
vprobelight1 fblight1 outlight1 dc 0 ac 0
iprobelight1 0 fblight1 dc 0 ac 0
ibiaslight1 0 inlight1 dc 0
xbuslight1 inlight1 0 cap_cmim w=10.3u l=10.3u
xloadlight1 outlight1 0 cap_cmim w=25.8u l=25.8u   ; 1 pF

xreflight2 vhtlight2 vhtlight2 vdd vdd sg13_hv_pmos w=10u l=2u
ihtlight2 vhtlight2 0 10u
xlight2 inlight2 fblight2 outlight2 vm vhtlight2 0 vdd 0 amux_tia
vprobelight2 fblight2 outlight2 dc 0 ac 0
iprobelight2 0 fblight2 dc 0 ac 0
ibiaslight2 0 inlight2 dc 0
xbuslight2 inlight2 0 cap_cmim w=10.3u l=10.3u
xloadlight2 outlight2 0 cap_cmim w=36.5u l=36.5u   ; 2 pF

xreflight5 vhtlight5 vhtlight5 vdd vdd sg13_hv_pmos w=10u l=2u
ihtlight5 vhtlight5 0 10u
xlight5 inlight5 fblight5 outlight5 vm vhtlight5 0 vdd 0 amux_tia
vprobelight5 fblight5 outlight5 dc 0 ac 0
iprobelight5 0 fblight5 dc 0 ac 0
ibiaslight5 0 inlight5 dc 0
xbuslight5 inlight5 0 cap_cmim w=10.3u l=10.3u
xloadlight5 outlight5 0 cap_cmim w=57.7u l=57.7u   ; 5 pF

xreflight10 vhtlight10 vhtlight10 vdd vdd sg13_hv_pmos w=10u l=2u
ihtlight10 vhtlight10 0 10u
xlight10 inlight10 fblight10 outlight10 vm vhtlight10 0 vdd 0 amux_tia
vprobelight10 fblight10 outlight10 dc 0 ac 0
iprobelight10 0 fblight10 dc 0 ac 0
ibiaslight10 0 inlight10 dc 0
xbuslight10 inlight10 0 cap_cmim w=10.3u l=10.3u
xloadlight10 outlight10 0 cap_cmim w=81.6u l=81.6u   ; 10 pF

xreflight20 vhtlight20 vhtlight20 vdd vdd sg13_hv_pmos w=10u l=2u
ihtlight20 vhtlight20 0 10u
xlight20 inlight20 fblight20 outlight20 vm vhtlight20 0 vdd 0 amux_tia
vprobelight20 fblight20 outlight20 dc 0 ac 0
iprobelight20 0 fblight20 dc 0 ac 0
ibiaslight20 0 inlight20 dc 0
xbuslight20 inlight20 0 cap_cmim w=10.3u l=10.3u
xloadlight20 outlight20 0 cap_cmim w=115.5u l=115.5u  ; 20 pF

* heavy bus, 0.39 pF
xrefheavy1 vhtheavy1 vhtheavy1 vdd vdd sg13_hv_pmos w=10u l=2u
ihtheavy1 vhtheavy1 0 10u
xheavy1 inheavy1 fbheavy1 outheavy1 vm vhtheavy1 0 vdd 0 amux_tia
vprobeheavy1 fbheavy1 outheavy1 dc 0 ac 0
iprobeheavy1 0 fbheavy1 dc 0 ac 0
ibiasheavy1 0 inheavy1 dc 0
xbusheavy1 inheavy1 0 cap_cmim w=16.1u l=16.1u
xloadheavy1 outheavy1 0 cap_cmim w=25.8u l=25.8u   ; 1 pF

xrefheavy2 vhtheavy2 vhtheavy2 vdd vdd sg13_hv_pmos w=10u l=2u
ihtheavy2 vhtheavy2 0 10u
xheavy2 inheavy2 fbheavy2 outheavy2 vm vhtheavy2 0 vdd 0 amux_tia
vprobeheavy2 fbheavy2 outheavy2 dc 0 ac 0
iprobeheavy2 0 fbheavy2 dc 0 ac 0
ibiasheavy2 0 inheavy2 dc 0
xbusheavy2 inheavy2 0 cap_cmim w=16.1u l=16.1u
xloadheavy2 outheavy2 0 cap_cmim w=36.5u l=36.5u   ; 2 pF

xrefheavy5 vhtheavy5 vhtheavy5 vdd vdd sg13_hv_pmos w=10u l=2u
ihtheavy5 vhtheavy5 0 10u
xheavy5 inheavy5 fbheavy5 outheavy5 vm vhtheavy5 0 vdd 0 amux_tia
vprobeheavy5 fbheavy5 outheavy5 dc 0 ac 0
iprobeheavy5 0 fbheavy5 dc 0 ac 0
ibiasheavy5 0 inheavy5 dc 0
xbusheavy5 inheavy5 0 cap_cmim w=16.1u l=16.1u
xloadheavy5 outheavy5 0 cap_cmim w=57.7u l=57.7u   ; 5 pF

xrefheavy10 vhtheavy10 vhtheavy10 vdd vdd sg13_hv_pmos w=10u l=2u
ihtheavy10 vhtheavy10 0 10u
xheavy10 inheavy10 fbheavy10 outheavy10 vm vhtheavy10 0 vdd 0 amux_tia
vprobeheavy10 fbheavy10 outheavy10 dc 0 ac 0
iprobeheavy10 0 fbheavy10 dc 0 ac 0
ibiasheavy10 0 inheavy10 dc 0
xbusheavy10 inheavy10 0 cap_cmim w=16.1u l=16.1u
xloadheavy10 outheavy10 0 cap_cmim w=81.6u l=81.6u   ; 10 pF

xrefheavy20 vhtheavy20 vhtheavy20 vdd vdd sg13_hv_pmos w=10u l=2u
ihtheavy20 vhtheavy20 0 10u
xheavy20 inheavy20 fbheavy20 outheavy20 vm vhtheavy20 0 vdd 0 amux_tia
vprobeheavy20 fbheavy20 outheavy20 dc 0 ac 0
iprobeheavy20 0 fbheavy20 dc 0 ac 0
ibiasheavy20 0 inheavy20 dc 0
xbusheavy20 inheavy20 0 cap_cmim w=16.1u l=16.1u
xloadheavy20 outheavy20 0 cap_cmim w=115.5u l=115.5u  ; 20 pF

.control
* The first pass is at zero bus current, the two others at full scale either way (12.5 uA, the
* bus current of a 0.2 V differential input), the states in which the loop stays closed. Each
* load gets its own runs, so that its worst case is kept in one variable.
set complete = 1
set gain_worst = 99
foreach load 1 2 5 10 20
  set load_worst = 180
  foreach bias 0 12.5u -12.5u
    * voltage injection
    foreach bus light heavy
      alter @ibias{$bus}{$load}[dc] = $bias
      alter @vprobe{$bus}{$load}[acmag] = 1
      alter @iprobe{$bus}{$load}[acmag] = 0
    end
    ac dec 50 1k 3g
    set voltage_run = $curplot

    * current injection
    foreach bus light heavy
      alter @vprobe{$bus}{$load}[acmag] = 0
      alter @iprobe{$bus}{$load}[acmag] = 1
    end
    ac dec 50 1k 3g

    * Middlebrook double injection
    * Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2).
    * This equals Tian's combination and keeps T positive at DC for negative feedback.
    foreach bus light heavy
      let feedback = {$voltage_run}.v(fb{$bus}{$load})
      let tv = (1 - feedback)/feedback
      let injected = -i(vprobe{$bus}{$load})
      let ti = -injected/(injected + 1)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let magnitude = db(loop)
      let phase = 180/pi*cph(loop)

      * Crossings, preset so that a missed one is seen. The loop is judged at its first and its
      * last unity crossing, so that a gain peak past the first one is not missed.
      let early = -1
      let late = -1
      let early_phase = 1
      let late_phase = 1
      let turn = -1
      let turn_gain = 1e6
      meas ac early when magnitude=0 fall=1
      meas ac late when magnitude=0 fall=last
      meas ac turn when phase=-180 fall=1
      if early > 0 and late > 0
        meas ac early_phase find phase at=early
        meas ac late_phase find phase at=late
      end
      if turn > 0
        meas ac turn_gain find magnitude at=turn
      end
      if turn_gain > 1e5
        let turn = -1
      end

      if early > 0 and late > 0 and early_phase < 0 and late_phase < 0 and turn > 0
        let margin = 180 + min(early_phase, late_phase)
        if margin < $load_worst
          set load_worst = "$&margin"
        end
        let gain = -turn_gain
        if gain < $gain_worst
          set gain_worst = "$&gain"
        end
        if abs($bias) < 1e-6 and $load = 10
          let megahertz = early/1e6
          set unity_{$bus} = "$&megahertz"
          let low = magnitude[0]
          set dc_gain = "$&low"
        end
      else
        set complete = 0
      end
    end

    foreach bus light heavy
      alter @ibias{$bus}{$load}[dc] = 0
      alter @iprobe{$bus}{$load}[acmag] = 0
    end
  end
  set worst_{$load} = "$load_worst"
end

if $complete > 0
  * each ac run opens a new plot, so the margins are carried in variables
  let dc_gain_db = $dc_gain
  let unity_light_mhz = $unity_light
  let unity_heavy_mhz = $unity_heavy
  let pm_1pf_deg = $worst_1
  let pm_2pf_deg = $worst_2
  let pm_5pf_deg = $worst_5
  let pm_10pf_deg = $worst_10
  let pm_20pf_deg = $worst_20
  let gain_margin_db = $gain_worst
  let phase_margin_deg = pm_10pf_deg
  let load_margin_deg = min(min(min(pm_1pf_deg, pm_2pf_deg), min(pm_5pf_deg, pm_10pf_deg)), pm_20pf_deg)
  print dc_gain_db unity_light_mhz unity_heavy_mhz
  print pm_1pf_deg pm_2pf_deg pm_5pf_deg pm_10pf_deg pm_20pf_deg gain_margin_db
  print phase_margin_deg load_margin_deg
else
  echo "loop gain crossing not found"
end
.endc

.end
