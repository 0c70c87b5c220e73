* amux_tia: bus transimpedance amplifier, two-stage op-amp with Rf/Cf feedback and cascode compensation

.subckt amux_tia IN FB OUT VM VHT PD VDD VSS

* first stage
xtail tail VHT VDD VDD sg13_hv_pmos w=100u l=2u ng=4     ; 10x the VHT reference, 100 uA
xin1 d1 IN tail tail sg13_hv_pmos w=60u l=0.5u ng=4
xin2 x1 VM tail tail sg13_hv_pmos w=60u l=0.5u ng=4
xcas1 d1 vcas k1 VSS sg13_hv_nmos w=40u l=0.5u ng=4
xcas2 x1 vcas k2 VSS sg13_hv_nmos w=40u l=0.5u ng=4
xld1 k1 d1 VSS VSS sg13_hv_nmos w=20u l=1u ng=2         ; long, the TIA's main flicker source
xld2 k2 d1 VSS VSS sg13_hv_nmos w=20u l=1u ng=2

* cascode bias
xcb1 vcas VHT VDD VDD sg13_hv_pmos w=10u l=2u            ; 10 uA
xcb2 vcas vcas VSS VSS sg13_hv_nmos w=1.5u l=2u          ; holds k1 and k2 near 0.3 V

* output stage
xsrc OUT VHT VDD VDD sg13_hv_pmos w=440u l=2u ng=16      ; 440 uA
xdrv OUT x1 VSS VSS sg13_hv_nmos w=150u l=0.5u ng=8

* compensation
* Cc returns to the cascode source k2 instead of x1. The output pole then sits near gm2 Cc / (C1 CL)
* instead of gm2 / CL, so one Cc holds the loop from 1 to 20 pF of ADC load at the crossover that
* 0.1% settling needs.
xcc k2 OUT cap_cmim w=31u l=31u                          ; 1.45 pF, Metal5 plate on OUT

* feedback network
xrf FB IN VSS rppd w=1u l=77.115u b=1                    ; 40 kOhm, folded once
xcf IN FB cap_cmim w=16.3u l=16.3u                       ; 0.4 pF, Metal5 plate on FB

* reference decoupling
* In overload the first stage swings and xin2's gate carries that charge into VM. This local cap
* holds the kick to a few mV, well below what the next channel can see.
xcvm VM VSS cap_cmim w=40.8u l=40.8u                     ; 2.5 pF

* power-down
* With VHT at VDD nothing drives OUT, so it is pulled to VSS, and IN with the bus follows through Rf.
xoff OUT PD VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends amux_tia
