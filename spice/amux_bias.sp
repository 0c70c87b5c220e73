* anode-mux bias generator
.subckt amux_bias IBIAS VL VH VHT VM VDD VSS

* bench current reference
xref IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=2u        ; 10 uA diode, the master of every NMOS copy

* TIA reference
xth1 VHT IBIAS VSS VSS sg13_hv_nmos w=5u l=2u          ; 10 uA into the VHT diode
xth2 VHT VHT VDD VDD sg13_hv_pmos w=10u l=2u           ; VHT, the TIAs' PMOS unit

* PMOS unit of the NMOS tail reference
* VHT carries the gates of both TIAs' output stages, and an output leaving a rail kicks it by
* 25 mV. The VL branch takes its current from a diode of its own, so the kick stays off VL.
xha1 VHA IBIAS VSS VSS sg13_hv_nmos w=5u l=2u          ; 10 uA into the VHA diode
xha2 VHA VHA VDD VDD sg13_hv_pmos w=10u l=2u           ; feeds only xnl1 and xnc1

* NMOS tail reference, wide-swing
xnl1 VL VHA VDD VDD sg13_hv_pmos w=10u l=2u            ; 10 uA into the VL branch
xnl2 VL VCN XN VSS sg13_hv_nmos w=20u l=1u             ; cascode holds XN near the tails' own Vds
xnl3 XN VL VSS VSS sg13_hv_nmos w=24u l=8u ng=3        ; tail replica, 60/8 scaled to 10 uA
xnc1 VCN VHA VDD VDD sg13_hv_pmos w=5u l=2u            ; 5 uA into the cascode bias
xnc2 VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u            ; weak diode sets XN about 0.35 V

* PMOS tail reference, wide-swing
xph1 VH IBIAS VSS VSS sg13_hv_nmos w=5u l=2u           ; 10 uA out of the VH branch
xph2 VH VCP XP VDD sg13_hv_pmos w=40u l=1u             ; cascode holds XP near the tails' own Vds
xph3 XP VH VDD VDD sg13_hv_pmos w=64u l=8u ng=4        ; tail replica, 160/8 scaled to 10 uA
xpc1 VCP IBIAS VSS VSS sg13_hv_nmos w=2.5u l=2u        ; 5 uA out of the cascode bias
xpc2 VCP VCP VDD VDD sg13_hv_pmos w=1u l=3u            ; weak diode sets XP about 0.35 V below VDD

* mid-rail reference
xrm1 VDD VM VSS rppd w=0.5u l=300u b=0                  ; 156 kOhm, about 10 uA from VDD
xrm2 VM VSS VSS rppd w=0.5u l=300u b=0                  ; matches xrm1

* decoupling
xcl VL VSS cap_cmim w=30u l=30u                         ; 1.35 pF on top of the tail gates
xch VDD VH cap_cmim w=30u l=30u                         ; 1.35 pF on top of the tail gates
xcha VDD VHA cap_cmim w=30u l=30u                       ; 1.35 pF
xcht VDD VHT cap_cmim w=30u l=30u                       ; 1.35 pF
xcm VM VSS cap_cmim w=60u l=60u                         ; 5.4 pF, VM also leaves the block

.ends amux_bias
