* amux_tia loop gain, Tian probe between OUT and FB, with the extracted array's bus and twice it, at zero and full-scale bus current

.options method=gear reltol=1e-4

* supplies and references
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vm vm 0 {vdd/2}
xrefp vht vht vddref vddref sg13_hv_pmos w=10u l=2u    ; bias block reference
iht vht 0 10u

* Bus loads. The extracted array presents 0.164 pF with every enable low and 0.193 pF with a
* channel on (an AC probe on IOP at 1 to 21 MHz, tt). The light bus is the lighter of the two, the
* heavy bus twice the heavier.

* light bus, 0.16 pF
xlight inlight fblight outlight vm vht vdd 0 amux_tia
vprobelight fblight outlight dc 0 ac 1
iprobelight 0 fblight dc 0 ac 0
ibiaslight 0 inlight dc 0
xbuslight inlight 0 cap_cmim w=10.3u l=10.3u           ; 0.16 pF
xloadlight outlight 0 cap_cmim w=81.6u l=81.6u         ; 10 pF

* heavy bus, 0.39 pF
xheavy inheavy fbheavy outheavy vm vht vdd 0 amux_tia
vprobeheavy fbheavy outheavy dc 0 ac 1
iprobeheavy 0 fbheavy dc 0 ac 0
ibiasheavy 0 inheavy dc 0
xbusheavy inheavy 0 cap_cmim w=16.1u l=16.1u           ; 0.39 pF
xloadheavy outheavy 0 cap_cmim w=81.6u l=81.6u         ; 10 pF

.control
* The first pass is at zero bus current, the two others at full scale either way (12.5 uA, the
* bus current of a 0.2 V differential input), the states in which the loop stays closed.
set complete = 1
set full_worst = 180
foreach bias 0 12.5u -12.5u
  alter @ibiaslight[dc] = $bias
  alter @ibiasheavy[dc] = $bias

  * voltage injection
  alter @vprobelight[acmag] = 1
  alter @vprobeheavy[acmag] = 1
  alter @iprobelight[acmag] = 0
  alter @iprobeheavy[acmag] = 0
  ac dec 50 1k 1g
  set voltage_run = $curplot

  * current injection
  alter @vprobelight[acmag] = 0
  alter @vprobeheavy[acmag] = 0
  alter @iprobelight[acmag] = 1
  alter @iprobeheavy[acmag] = 1
  ac dec 50 1k 1g

  * Middlebrook double injection
  * Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2).
  * This equals Tian's combination and keeps T positive at DC for negative feedback.
  let vlight = {$voltage_run}.v(fblight)
  let vheavy = {$voltage_run}.v(fbheavy)
  let tvlight = (1 - vlight)/vlight
  let tvheavy = (1 - vheavy)/vheavy
  let ilight = -i(vprobelight)
  let iheavy = -i(vprobeheavy)
  let tilight = -ilight/(ilight + 1)
  let tiheavy = -iheavy/(iheavy + 1)
  let tlight = (tvlight*tilight - 1)/(tvlight + tilight + 2)
  let theavy = (tvheavy*tiheavy - 1)/(tvheavy + tiheavy + 2)
  let maglight = db(tlight)
  let magheavy = db(theavy)
  let phaselight = 180/pi*cph(tlight)
  let phaseheavy = 180/pi*cph(theavy)

  * crossings, preset so that a missed one is seen
  let ulight = -1
  let uheavy = -1
  let plight = 1
  let pheavy = 1
  meas ac ulight when maglight=0 fall=1
  meas ac uheavy when magheavy=0 fall=1
  if ulight > 0
    meas ac plight find phaselight at=ulight
  end
  if uheavy > 0
    meas ac pheavy find phaseheavy at=uheavy
  end

  if ulight > 0 and uheavy > 0 and plight < 0 and pheavy < 0
    let margin_light = 180 + plight
    let margin_heavy = 180 + pheavy
    if abs($bias) < 1e-6
      let dc_gain_db = maglight[0]
      let pm_light_deg = margin_light
      let pm_heavy_deg = margin_heavy
      let unity_light_mhz = ulight/1e6
      let unity_heavy_mhz = uheavy/1e6
      print dc_gain_db pm_light_deg pm_heavy_deg unity_light_mhz unity_heavy_mhz
      let zero_worst = min(margin_light, margin_heavy)
      set zero_worst = "$&zero_worst"
    else
      let worst = min(margin_light, margin_heavy)
      if worst < $full_worst
        set full_worst = "$&worst"
      end
    end
  else
    set complete = 0
  end
end

if $complete > 0
  * each ac run opens a new plot, so the margins are carried in variables
  let pm_zero_deg = $zero_worst
  let pm_full_deg = $full_worst
  let phase_margin_deg = min(pm_zero_deg, pm_full_deg)
  print pm_zero_deg pm_full_deg phase_margin_deg
else
  echo "loop gain crossing not found"
end
.endc

.end
