anode-mux loop gain of both bus TIAs in each state of use and both modes, Tian probe, the real array on the bus
.include spice/amux_array.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vl vh vht vm 0 vdd 0 amux_bias

* channel 3 selected, every input at VM through 1 kOhm
* The enables are driven at 3.3 V levels here. The level shifters are outside the loops, and their
* latches keep the DC search from converging with a channel on.
ven0 enh0 0 0
ven1 enh1 0 0
ven2 enh2 0 0
ven3 enh3 0 {vdd}
ven4 enh4 0 0
ven5 enh5 0 0
ven6 enh6 0 0
ven7 enh7 0 0
rs0p vm inp0 1k
rs0n vm inn0 1k
rs1p vm inp1 1k
rs1n vm inn1 1k
rs2p vm inp2 1k
rs2n vm inn2 1k
vin3p s3p vm dc 0
vin3n s3n vm dc 0
rs3p s3p inp3 1k
rs3n s3n inn3 1k
rs4p vm inp4 1k
rs4n vm inn4 1k
rs5p vm inp5 1k
rs5n vm inn5 1k
rs6p vm inp6 1k
rs6n vm inn6 1k
rs7p vm inp7 1k
rs7n vm inn7 1k
xarray inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 inp7 inn7
+ enh0 enh1 enh2 enh3 enh4 enh5 enh6 enh7 0 iop ion vm vl vh vdd 0 amux_array

* receivers, each loop opened between OUT and FB by a Tian probe
* ADC load while it tracks, 10 pF, for sweeps with --at cload=...; the control section also runs
* 1 pF, the load while the ADC converts, and 20 pF, the heaviest load the outputs are specified for
.param cload=10p
xtiap iop fbp outp vm vht 0 vdd 0 amux_tia
vprobep fbp outp dc 0 ac 0
iprobep 0 fbp dc 0 ac 0
cloadp outp 0 {cload}
xtian ion fbn outn vm vht 0 vdd 0 amux_tia
vproben fbn outn dc 0 ac 0
iproben 0 fbn dc 0 ac 0
cloadn outn 0 {cload}

* The enable level and the load reach the control section as vectors, without an operating point.
* With the bias generator extracted, gmin and source stepping both failed at tt and the run fell back
* to ngspice's transient start, which stopped with VH 3.8 mV short of its DC value. A 100 TOhm shunt
* from every node to ground lets dynamic gmin stepping converge on the DC point.
.options rshunt=1e14

.csparam vdd_level = {vdd}
.csparam tracking_load = {cload}

.control
* states of use, each with the loop closed
* 1: channel 3 on at zero input. 2: channel 3 at positive full scale, 0.2 V differential. 3: every
* enable low, as in each gap of a scan. Negative full scale is state 2 with the two TIAs swapped, and
* both TIAs are read in every run.
*
* The two TIAs share VM and VHT, and VHT carries the gates of both output stages, so they form one
* loop in common mode and another in differential mode. Both probes inject in every run, in phase
* for the common mode and in antiphase for the differential mode, and each TIA's loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2) comes from Tv of the voltage run and Ti of the current run
* (Middlebrook's double injection). One loop at a time reads between the two modes.
set complete = 1
let high = vdd_level
set level = $&high
let tracking = tracking_load
set tracking = $&tracking
foreach load 1 2 3
  if $load = 1
    alter cloadp = $tracking
    alter cloadn = $tracking
  end
  if $load = 2
    alter cloadp = 1e-12
    alter cloadn = 1e-12
  end
  if $load = 3
    alter cloadp = 20e-12
    alter cloadn = 20e-12
  end
  foreach mode 1 2
    alter @vproben[acphase] = 0
    alter @iproben[acphase] = 0
    if $mode = 2
      alter @vproben[acphase] = 180
      alter @iproben[acphase] = 180
    end
    foreach state 1 2 3
      alter ven3 dc = $level
      alter vin3p dc = 0
      alter vin3n dc = 0
      if $state = 2
        alter vin3p dc = 0.1
        alter vin3n dc = -0.1
      end
      if $state = 3
        alter ven3 dc = 0
      end
      set state_worst = 180

      * the sweep starts decades below the crossing
      alter @vprobep[acmag] = 1
      alter @vproben[acmag] = 1
      ac dec 50 100k 2g
      set voltage_run = $curplot
      alter @vprobep[acmag] = 0
      alter @vproben[acmag] = 0
      alter @iprobep[acmag] = 1
      alter @iproben[acmag] = 1
      ac dec 50 100k 2g
      alter @iprobep[acmag] = 0
      alter @iproben[acmag] = 0

      * each side divided by its own injection, -1 for N in the differential mode
      let sign = 1
      foreach side p n
        let feedback = sign*{$voltage_run}.v(fb{$side})
        let tv = (1 - feedback)/feedback
        let injected = -sign*i(vprobe{$side})
        let ti = -injected/(injected + 1)
        let loop = (tv*ti - 1)/(tv + ti + 2)
        let magnitude = db(loop)
        let phase = 180/pi*cph(loop)

        * crossings, preset so that a missed one is seen
        let unity = -1
        let crossing_phase = 1e6
        meas ac unity when magnitude=0 fall=1
        if unity > 0
          meas ac crossing_phase find phase at=unity
        end
        * The margin is folded into -180 to 180 degrees, so that an unwrapped phase that starts a
        * turn away still reads right.
        if unity > 0 and crossing_phase < 1e5
          let margin = 180 + crossing_phase
          let turns = floor((margin + 180)/360)
          let margin = margin - 360*turns
          if margin < $state_worst
            set state_worst = "$&margin"
          end
          if $state = 1
            let megahertz = unity/1e6
            set unity_{$side}_{$mode}_{$load} = "$&megahertz"
          end
        else
          set complete = 0
        end
        if $mode = 2
          let sign = -1
        end
      end
      set worst_{$state}_{$mode}_{$load} = "$state_worst"
    end
  end
end

if $complete > 0
  let pm_on_deg = min($worst_1_1_1, $worst_1_2_1)
  let pm_full_deg = min($worst_2_1_1, $worst_2_2_1)
  let pm_off_deg = min($worst_3_1_1, $worst_3_2_1)
  let pm_common_deg = min(min($worst_1_1_1, $worst_2_1_1), $worst_3_1_1)
  let pm_differential_deg = min(min($worst_1_2_1, $worst_2_2_1), $worst_3_2_1)
  let unity_common_mhz = max($unity_p_1_1, $unity_n_1_1)
  let unity_differential_mhz = max($unity_p_2_1, $unity_n_2_1)
  let phase_margin_deg = min(pm_common_deg, pm_differential_deg)
  print pm_on_deg pm_full_deg pm_off_deg pm_common_deg pm_differential_deg
  print unity_common_mhz unity_differential_mhz phase_margin_deg
  let pm_light_common_deg = min(min($worst_1_1_2, $worst_2_1_2), $worst_3_1_2)
  let pm_light_differential_deg = min(min($worst_1_2_2, $worst_2_2_2), $worst_3_2_2)
  let unity_light_mhz = max(max($unity_p_1_2, $unity_n_1_2), max($unity_p_2_2, $unity_n_2_2))
  let pm_light_deg = min(pm_light_common_deg, pm_light_differential_deg)
  print pm_light_common_deg pm_light_differential_deg unity_light_mhz pm_light_deg
  let pm_heavy_common_deg = min(min($worst_1_1_3, $worst_2_1_3), $worst_3_1_3)
  let pm_heavy_differential_deg = min(min($worst_1_2_3, $worst_2_2_3), $worst_3_2_3)
  let unity_heavy_mhz = max(max($unity_p_1_3, $unity_n_1_3), max($unity_p_2_3, $unity_n_2_3))
  let pm_heavy_deg = min(pm_heavy_common_deg, pm_heavy_differential_deg)
  print pm_heavy_common_deg pm_heavy_differential_deg unity_heavy_mhz pm_heavy_deg
else
  echo loop gain crossing not found
end
.endc
.end
