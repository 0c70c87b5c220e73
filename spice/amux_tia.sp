* amux_tia: bus transimpedance amplifier, two-stage Miller op-amp with Rf/Cf feedback

.subckt amux_tia IN FB OUT VM VHT VDD VSS

* first stage
xtail tail VHT VDD VDD sg13_hv_pmos w=80u l=2u           ; 8x the VHT reference, 80 uA
xin1 d1 IN tail tail sg13_hv_pmos w=80u l=0.5u           ; moderate inversion at 40 uA
xin2 x1 VM tail tail sg13_hv_pmos w=80u l=0.5u           ; matches xin1
xld1 d1 d1 VSS VSS sg13_hv_nmos w=20u l=0.5u             ; 1/11 of xdrv at 1/11 of its current, so x1 rests at its gate voltage
xld2 x1 d1 VSS VSS sg13_hv_nmos w=20u l=0.5u             ; matches xld1

* output stage
xsrc OUT VHT VDD VDD sg13_hv_pmos w=40u l=2u m=11        ; 44x the VHT reference, 440 uA, pulls OUT off VSS after overload
xdrv OUT x1 VSS VSS sg13_hv_nmos w=220u l=0.5u           ; gm near 5.5 mS, short for a small x1 capacitance

* Miller compensation
* Rz is well above the value that cancels the output pole. The zero then lands below that pole and
* gives back the phase that the Rf/Cbus feedback pole takes away. Cc is large and gm1 high to keep
* Rz low, so the pole at x1 stays far out and the loop crosses at 40 to 70 MHz.
xrz x1 zc VSS rppd w=2u l=38u b=0                        ; 5 kOhm
xcc zc OUT cap_cmim w=28u l=28u                          ; 1.2 pF, with Rz sets the loop crossover

* bus padding
* The array's own bus is lighter than the 0.5 pF the loop was compensated for, and the margin fell
* to 52 degrees at ss_cold. A fixed 0.2 pF on the input brings it back above 65 degrees.
xcin IN VSS cap_cmim w=11.5u l=11.5u                     ; 0.2 pF

* feedback network
xrf FB IN VSS rppd w=1u l=155.5u b=0                     ; 40 kOhm
xcf FB IN cap_cmim w=16.3u l=16.3u                       ; 0.4 pF

* reference decoupling
* In overload the first stage swings x1 and the tail by 1 to 2.6 V, and xin2's gate carries that charge
* into VM. This local cap holds the kick to a few mV, well below what the next channel can see.
xcvm VM VSS cap_cmim w=40.8u l=40.8u                     ; 2.5 pF

.ends amux_tia
