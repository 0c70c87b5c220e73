* amux_tia: bus transimpedance amplifier, two-stage Miller op-amp with Rf/Cf feedback and output clamps

.subckt amux_tia IN FB OUT VM VHT VLT VDD VSS

* first stage
xtail tail VHT VDD VDD sg13_hv_pmos w=80u l=2u           ; 8x the VHT reference, 80 uA
xin1 d1 IN tail tail sg13_hv_pmos w=80u l=0.5u           ; moderate inversion at 40 uA
xin2 x1 VM tail tail sg13_hv_pmos w=80u l=0.5u           ; matches xin1
xld1 d1 d1 VSS VSS sg13_hv_nmos w=20u l=0.5u             ; 1/11 of xdrv at 1/11 of its current, so x1 rests at its gate voltage
xld2 x1 d1 VSS VSS sg13_hv_nmos w=20u l=0.5u             ; matches xld1

* output stage
xsrc OUT VHT VDD VDD sg13_hv_pmos w=40u l=2u m=11        ; 44x the VHT reference, 440 uA
xdrv OUT x1 VSS VSS sg13_hv_nmos w=220u l=0.5u           ; gm near 5.5 mS, short for a small x1 capacitance

* Miller compensation
* Rz is well above the value that cancels the output pole. The zero then lands below that pole and
* adds the phase lead that the Rf/Cbus feedback pole takes away. Cc is large and gm1 high to keep
* Rz low, so the pole at x1 stays far out when a clamp conducts.
* Hot, at 3.0 V and with bcs passives, the output pole falls while the zero rises with Rz Cc, and
* the clamp margin dropped to 57 degrees. We lower the zero mostly through Cc, because the loop gain
* above the zero scales with Rz and the light array bus at cold then crosses too high.
xrz x1 zc VSS rppd w=2u l=39.5u b=0                      ; 5.2 kOhm
xcc zc OUT cap_cmim w=37u l=37u                          ; 2.05 pF, more would slow overload recovery at ss_hot

* bus padding
* The array's own bus is lighter than the 0.5 pF the loop was compensated for, and the margin fell
* to 52 degrees at ss_cold. A fixed 0.2 pF on the input brings it back above 65 degrees.
xcin IN VSS cap_cmim w=11.5u l=11.5u                     ; 0.2 pF

* feedback network
xrf FB IN VSS rppd w=1u l=155.5u b=0                     ; 40 kOhm
xcf FB IN cap_cmim w=16.3u l=16.3u                       ; 0.4 pF

* low clamp
* The gate bias is a replica of the clamp device sitting on 0.5 V of rppd, so the clamp opens when
* OUT falls to about 0.5 V above VSS whatever the process and temperature.
* A conducting clamp is a common-gate stage from OUT into the bus capacitance. It raises the
* feedback factor well above one at low frequency and adds an integrator to the loop up to the
* crossover. The source resistor limits its transconductance, and a capacitor from the gate to FB
* makes the gate follow the source above a few MHz, so the clamp path falls by about three before
* the crossover.
* The replica current comes from its own mirror on VLT. VHT carries OUT through the drain-gate
* capacitance of xsrc, and the 100 kOhm replica node turned that into a second loop around the
* clamp with a resonance near 5 MHz.
xsinkn vpn VLT VSS VSS sg13_hv_nmos w=2.3u l=2u          ; about half the VLT reference, its drain near VDD adds the rest of 5 uA
xmirn vpn vpn VDD VDD sg13_hv_pmos w=5u l=2u             ; diode of the local 5 uA mirror
xbiasn gn vpn VDD VDD sg13_hv_pmos w=5u l=2u             ; 5 uA into the replica
xrepn gn gn sn VSS sg13_hv_nmos w=20u l=1u               ; weak inversion at 5 uA
xresn sn VSS VSS rppd w=0.5u l=190u b=0                  ; 98 kOhm, 0.5 V at 5 uA
xclampn IN gn srcn VSS sg13_hv_nmos w=40u l=1u           ; 2x the replica
xdegn srcn FB VSS rppd w=1u l=40u b=0                    ; 10.4 kOhm, the most that keeps the NMOS driver saturated at 50 uA
xbootn gn FB cap_cmim w=11.5u l=11.5u                    ; 0.2 pF, about twice the gate's own capacitance

* high clamp
xbiasp gp VLT VSS VSS sg13_hv_nmos w=2.5u l=2u           ; half the VLT reference, 5 uA
xrepp gp gp sp VDD sg13_hv_pmos w=60u l=1u               ; weak inversion at 5 uA
xresp VDD sp VSS rppd w=0.5u l=190u b=0                  ; 98 kOhm, 0.5 V at 5 uA
xclampp IN gp srcp VDD sg13_hv_pmos w=120u l=1u          ; 2x the replica
xdegp srcp FB VSS rppd w=1u l=50u b=0                    ; 13 kOhm, more than xdegn for the same margin, xsrc nears triode at 3.0 V
xbootp gp FB cap_cmim w=16.3u l=16.3u                    ; 0.4 pF, scaled to the larger gate of xclampp

.ends amux_tia
