* anode-mux idle tail set
.subckt amux_idle EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 PD VM VL VH VDD VSS

* idle detect, a wired NOR of the enables
* IDLE must rise as soon as the last enable falls, so that one tail set conducts at every moment
* and the bias lines see each turn-off kick cancelled at once. The pull-up is a copy of the PMOS
* tails, so its current follows IBIAS rather than the process.
xpu ANY VH VDD VDD sg13_hv_pmos w=8u l=2u              ; 4/20 of a 25 uA tail, about 5 uA, ANY rises in about 10 ns
xpd0 ANY EN0 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; fast fall when a channel turns on
xpd1 ANY EN1 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd2 ANY EN2 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd3 ANY EN3 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd4 ANY EN4 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd5 ANY EN5 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd6 ANY EN6 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd7 ANY EN7 VSS VSS sg13_hv_nmos w=1u l=0.45u         ; as xpd0
xpd8 ANY PD VSS VSS sg13_hv_nmos w=1u l=0.45u          ; holds ANY in power-down, where VH turns xpu off
xi1n IDLEB ANY VSS VSS sg13_hv_nmos w=1u l=0.45u       ; squares up the ratioed edge
xi1p IDLEB ANY VDD VDD sg13_hv_pmos w=2.5u l=0.45u     ; as xi1n
xi2n IDLE IDLEB VSS VSS sg13_hv_nmos w=1u l=0.45u      ; drives the NMOS switch gates
xi2p IDLE IDLEB VDD VDD sg13_hv_pmos w=2.5u l=0.45u    ; as xi2n

* NMOS half, as in a channel with the inputs at VM and the drains at VDD
* No parkers here. With the switches open the followers hold their sources a threshold below VM and
* carry only the switch leakage, where a parker would draw a follower's full current against it.
xmn1 VDD VM SN1 VSS sg13_hv_nmos w=20u l=1u ng=2       ; sets the tail Vds of a live channel
xmn2 VDD VM SN2 VSS sg13_hv_nmos w=20u l=1u ng=2       ; as xmn1
xtn1 TN1 VL VSS VSS sg13_hv_nmos w=60u l=8u ng=6       ; same gate charge as a channel tail
xtn2 TN2 VL VSS VSS sg13_hv_nmos w=60u l=8u ng=6       ; as xtn1
xsn1 SN1 IDLE TN1 VSS sg13_hv_nmos w=4u l=0.45u        ; as a channel's tail switch
xsn2 SN2 IDLE TN2 VSS sg13_hv_nmos w=4u l=0.45u        ; as xsn1

* PMOS half, inputs at VM and the drains at VSS
xmp1 VSS VM SP1 VDD sg13_hv_pmos w=40u l=1u ng=4        ; sets the tail Vds of a live channel
xmp2 VSS VM SP2 VDD sg13_hv_pmos w=40u l=1u ng=4        ; as xmp1
xtp1 TP1 VH VDD VDD sg13_hv_pmos w=160u l=8u ng=8      ; same gate charge as a channel tail
xtp2 TP2 VH VDD VDD sg13_hv_pmos w=160u l=8u ng=8      ; as xtp1
xsp1 SP1 IDLEB TP1 VDD sg13_hv_pmos w=4u l=0.45u       ; as a channel's tail switch
xsp2 SP2 IDLEB TP2 VDD sg13_hv_pmos w=4u l=0.45u       ; as xsp1

.ends amux_idle
