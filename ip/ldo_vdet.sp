.subckt ldo_vdet VDD VSS VREF IB VDD_OK

* SUPPLY DIVIDER
* VDD_OK rises when 5/14.04 of VDD passes VREF (1.123 V). xmh then shorts most of xrh,
* so it falls only when 5/13.86 of VDD falls under VREF (1.109 V).
xrb1 div sb1 VSS rppd w=1u l=80u
xrb2 sb1 sb2 VSS rppd w=1u l=80u
xrb3 sb2 sb3 VSS rppd w=1u l=80u
xrb4 sb3 sb4 VSS rppd w=1u l=80u
xrb5 sb4 VSS VSS rppd w=1u l=80u
xrt1 st1 div VSS rppd w=1u l=80u
xrt2 st2 st1 VSS rppd w=1u l=80u
xrt3 st3 st2 VSS rppd w=1u l=80u
xrt4 st4 st3 VSS rppd w=1u l=80u
xrt5 st5 st4 VSS rppd w=1u l=80u
xrt6 st6 st5 VSS rppd w=1u l=80u
xrt7 st7 st6 VSS rppd w=1u l=80u
xrt8 st8 st7 VSS rppd w=1u l=80u
xrt9 top st8 VSS rppd w=1u l=67u ; 0.8375 unit
xrh VDD top VSS rppd w=1u l=16u ; 0.2 unit
xmh top okb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u ; 0.46 to 0.59 kOhm on over the corners, an eighth of xrh, so the falling trip moves by 0.2 mV

* BIAS MIRROR
xmpb IB IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u ; 1.25 uA in, IC 2.5, VDSAT 0.12 V
xmt tail IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u ; 0.36 V of VSD left at the trip (0.29 V at slow)

* INPUT STAGE
* Wells on the common source, as in the error amplifier, for headroom at 1.1 V.
* The trip sigma referred to VDD is 1.0 mV from the pair, 1.1 from the mirror and 0.8 from the string.
xm1 d1 VREF tail tail sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 80 um2 a device, IC 0.6
xm2 o1 div tail tail sg13_lv_pmos w=20u l=4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm3 d1 d1 VSS VSS sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, strong inversion, so its offset reaches the input scaled down
xm4 o1 d1 VSS VSS sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
* The source current is a copy of xm1's, so o2 stays low until the input stage runs.
* A source fed from IB lifted VDD_OK near 0.7 V at slow while the tail was still charging.
xm6 pg2 d1 VSS VSS sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W/L of xm3
xm7 pg2 pg2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms o2 pg2 VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice xm7
* xm5 has twice the mirror's W/L at twice the current, so o1 trips at the diode voltage.
* It is short to keep o1's capacitance low, which sets the delay on a slow ramp.
* The weak sink holds o2 low until the bias is above a tenth of nominal.
xm5 o2 o1 VSS VSS sg13_lv_nmos w=0.6u l=3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmw1 o2 VDD w1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw2 w1 VDD w2 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw3 w2 VDD w3 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmw4 w3 VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT
xi1n okb o2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L = 0.5 um limits the crowbar on a slow edge
xi1p okb o2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n VDD_OK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p VDD_OK okb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack
Cw_div div VSS 8f ; 60 um from the resistor array, 2 vias
Cw_vref VREF VSS 4f
Cw_tail tail VSS 3f
Cw_o1 o1 VSS 3f
Cw_o2 o2 VSS 3f
Cw_pg2 pg2 VSS 2f ; 15 um beside the second stage, 1 via
Cw_top top VSS 4f
Cw_okb okb VSS 5f ; 40 um to xmh beside the string, 1 via

.ends ldo_vdet
