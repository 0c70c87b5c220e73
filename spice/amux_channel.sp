* anode-mux channel transconductor
.subckt amux_channel INP INN IOP ION EN VL VH VDD VSS

* enable inverter
xinvn ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u        ; drives four small PMOS gates only
xinvp ENB EN VDD VDD sg13_hv_pmos w=2.5u l=0.45u      ; about equal rise and fall

* NMOS pair
xmn1 DN1 INP SN1 VSS sg13_hv_nmos w=20u l=1u ng=2     ; moderate inversion keeps Vgs low at ss_cold
xmn2 DN2 INN SN2 VSS sg13_hv_nmos w=20u l=1u ng=2     ; matches xmn1

* NMOS-side transfer gate
xgnn SN1 VDD SN2 VSS sg13_hv_nmos w=2u l=9u           ; R near 20 kOhm sets the gain, shorter for the body effect
xgnp SN1 VSS SN2 VDD sg13_hv_pmos w=1u l=1u           ; complementary half, off at this source level

* NMOS tails and their switches
xtn1 TN1 VL VSS VSS sg13_hv_nmos w=60u l=8u ng=6      ; 480 um2 for matching and flicker, Vdsat near 0.2 V
xtn2 TN2 VL VSS VSS sg13_hv_nmos w=60u l=8u ng=6      ; matches xtn1
xsn1 SN1 EN TN1 VSS sg13_hv_nmos w=4u l=0.45u         ; under 20 mV drop at 25 uA
xsn2 SN2 EN TN2 VSS sg13_hv_nmos w=4u l=0.45u         ; matches xsn1

* off-state parking
* An off channel's source and drain nodes would float and drift with leakage, so each turn-on would
* start from a different charge. We park the NMOS sources at VSS and the PMOS sources at VDD. At
* turn-on the two sides then draw and return nearly equal charge on each bus line.
xkn1 SN1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; fights leakage only, small load on ENB
xkn2 SN2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u      ; matches xkn1
xkp1 SP1 EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u       ; fights leakage only, small load on EN
xkp2 SP2 EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u       ; matches xkp1

* NMOS drain switches
xdn1 IOP EN DN1 VSS sg13_hv_nmos w=2u l=0.45u         ; drain has Vds to spare, small injection
xdn2 ION EN DN2 VSS sg13_hv_nmos w=2u l=0.45u         ; matches xdn1

* PMOS pair, in the channel's VDD well
* A well tied to each source would save the body effect, but its junction to the substrate then
* loads the source node and cannot be extracted. The shared well keeps the headroom at ss_cold.
xmp1 DP1 INP SP1 VDD sg13_hv_pmos w=40u l=1u ng=4     ; twice the NMOS width for the lower mobility
xmp2 DP2 INN SP2 VDD sg13_hv_pmos w=40u l=1u ng=4     ; matches xmp1

* PMOS-side transfer gate
xgpp SP1 VSS SP2 VDD sg13_hv_pmos w=2u l=2.05u        ; R near 20 kOhm, shorter for the body effect as on the NMOS side
xgpn SP1 VDD SP2 VSS sg13_hv_nmos w=1u l=1u           ; complementary half, off at this source level

* PMOS tails and their switches
xtp1 TP1 VH VDD VDD sg13_hv_pmos w=160u l=8u ng=8     ; same Vdsat as the NMOS tails at the lower mobility
xtp2 TP2 VH VDD VDD sg13_hv_pmos w=160u l=8u ng=8     ; matches xtp1
xsp1 SP1 ENB TP1 VDD sg13_hv_pmos w=4u l=0.45u        ; under 20 mV drop at 25 uA
xsp2 SP2 ENB TP2 VDD sg13_hv_pmos w=4u l=0.45u        ; matches xsp1

* PMOS drain switches
xdp1 IOP ENB DP1 VDD sg13_hv_pmos w=2u l=0.45u        ; drain has Vds to spare, small injection
xdp2 ION ENB DP2 VDD sg13_hv_pmos w=2u l=0.45u        ; matches xdp1

.ends amux_channel
