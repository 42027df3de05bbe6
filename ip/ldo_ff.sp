.subckt ldo_ff VDD VSS IB VG

* BIAS
XMpb IB IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u ; 2.5 uA from the bias block
XMpm nb IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMnb nb nb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit of the gain device

* SUPPLY COUPLING
* Cc ties the gain device's gate to VDD above about 50 kHz, and Rg holds it at the diode's DC level.
XRg nb g VSS rhigh w=0.5u l=100u b=4 ; 1.6 Mohm
XCc1 g VDD cap_cmim w=26u l=26u
XCc2 g VDD cap_cmim w=26u l=26u

* GAIN STAGE
* The gain from VDD is 1 - gm·Rl, about -4. gm follows the constant-gm bias, so the gain
* is a ratio of Rl to the bias resistor and holds over the corners.
XMg out g VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.4p ad=2.28p ps=19.2u pd=16.56u ; six units, 23 uA at tt in weak inversion
XRl VDD out VSS rppd w=1u l=56u ; 14 kohm

* INJECTION INTO THE PASS GATE
XCx VG out cap_cmim w=14.7u l=14.7u ; 0.32 pF, gain times Cx near k times C_VG
XRx out m VSS rhigh w=0.5u l=110u b=4 ; 1.8 Mohm, the resistive share near 1 MHz, sized at 0.2 mA
XCb m VG cap_cmim w=37u l=37u ; 2 pF keeps DC current out of the gate driver

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack
Cw_out out VSS 8f ; 50 um to the three capacitors, 3 vias
Cw_g g VSS 5f
Cw_m m VSS 3f
.ends ldo_ff
