* anode-mux bias generator
.subckt amux_bias IBIAS VL VH VHT VM PD VDD VSS

* bench current reference
* The copies hang on NB, which a pass switch ties to the diode. In power-down NB is grounded instead,
* so a bench current that the system leaves on flows through xref alone and draws nothing from VDD.
xref IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=2u        ; 10 uA diode, the master of every NMOS copy
xpass IBIAS PDN NB VSS sg13_hv_nmos w=2u l=0.45u       ; gate line only, carries no DC

* TIA reference
xth1 VHT NB VSS VSS sg13_hv_nmos w=5u l=2u             ; 10 uA into the VHT diode
xth2 VHT VHT VDD VDD sg13_hv_pmos w=10u l=2u           ; VHT, the TIAs' PMOS unit

* PMOS unit of the NMOS tail reference
* VHT carries the gates of both TIAs' output stages, and an output leaving a rail kicks it by
* 25 mV. The VL branch takes its current from a diode of its own, so the kick stays off VL.
xha1 VHA NB VSS VSS sg13_hv_nmos w=5u l=2u             ; 10 uA into the VHA diode
xha2 VHA VHA VDD VDD sg13_hv_pmos w=10u l=2u           ; feeds only xnl1 and xnc1

* NMOS tail reference, wide-swing
xnl1 VL VHA VDD VDD sg13_hv_pmos w=10u l=2u            ; 10 uA into the VL branch
xnl2 VL VCN XN VSS sg13_hv_nmos w=20u l=1u             ; cascode holds XN near the tails' own Vds
xnl3 XN VL VSS VSS sg13_hv_nmos w=24u l=8u ng=3        ; tail replica, 60/8 scaled to 10 uA
xnc1 VCN VHA VDD VDD sg13_hv_pmos w=5u l=2u            ; 5 uA into the cascode bias
xnc2 VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u            ; weak diode sets XN about 0.35 V

* PMOS tail reference, wide-swing
xph1 VH NB VSS VSS sg13_hv_nmos w=5u l=2u              ; 10 uA out of the VH branch
xph2 VH VCP XP VDD sg13_hv_pmos w=40u l=1u             ; cascode holds XP near the tails' own Vds
xph3 XP VH VDD VDD sg13_hv_pmos w=64u l=8u ng=4        ; tail replica, 160/8 scaled to 10 uA
xpc1 VCP NB VSS VSS sg13_hv_nmos w=2.5u l=2u           ; 5 uA out of the cascode bias
xpc2 VCP VCP VDD VDD sg13_hv_pmos w=1u l=3u            ; weak diode sets XP about 0.35 V below VDD

* mid-rail reference
xmtop VMT PD VDD VDD sg13_hv_pmos w=20u l=0.45u        ; about 0.5 kOhm, a 0.2% shift of VM
xrm1 VMT VM VSS rppd w=0.5u l=300u b=0                  ; 156 kOhm, about 10 uA from VDD
xrm2 VM VSS VSS rppd w=0.5u l=300u b=0                  ; matches xrm1

* decoupling
xcl VL VSS cap_cmim w=30u l=30u                         ; 1.35 pF on top of the tail gates
xch VDD VH cap_cmim w=30u l=30u                         ; 1.35 pF on top of the tail gates
xcha VDD VHA cap_cmim w=30u l=30u                       ; 1.35 pF
xcht VDD VHT cap_cmim w=30u l=30u                       ; 1.35 pF
xcm VM VSS cap_cmim w=60u l=60u                         ; 5.4 pF, VM also leaves the block

* power-down
* PD comes from the level shifter at 3.3 V, high for power-down. Every line is pulled to the rail that
* turns its transistors off. VM is grounded too, because through xrm2 alone its 13 pF would take
* about 10 us to fall, and until then the followers in the idle set draw from VDD.
xinvn PDN PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xinvp PDN PD VDD VDD sg13_hv_pmos w=2u l=0.45u
xoffnb NB PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xoffl VL PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xoffcn VCN PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xoffm VM PD VSS VSS sg13_hv_nmos w=1u l=0.45u
xoffht VHT PDN VDD VDD sg13_hv_pmos w=2u l=0.45u
xoffha VHA PDN VDD VDD sg13_hv_pmos w=2u l=0.45u
xoffh VH PDN VDD VDD sg13_hv_pmos w=2u l=0.45u
xoffcp VCP PDN VDD VDD sg13_hv_pmos w=2u l=0.45u

.ends amux_bias
