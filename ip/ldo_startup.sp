.subckt ldo_startup VDD VSS VAUX VG VOUT IB RAIL_OK POR_N EA_OUT VREF

* POWER-ON RESET
* A long NMOS compares a tap of VDD with its threshold against a resistor load, so POR_N rises
* at 0.82 V and falls at 0.72 V at tt (0.89 and 0.79 V at slow, 0.81 and 0.71 V at fast).
XRp1 VDD ptap VSS rhigh w=0.5u l=48u b=9  ; 1.57 Mohm
XRp2 ptap psw VSS rhigh w=0.5u l=40u b=9  ; 1.32 Mohm
XRp3 psw VSS VSS rhigh w=0.5u l=40u b=1   ; 0.26 Mohm, shorted in reset for 0.1 V of hysteresis
XMps psw pb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpdet pdet ptap VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A resistor load, not a PMOS, so that it outpulls the detector's subthreshold current at any low VDD
XRpl VDD pdet VSS rhigh w=0.5u l=40u b=19 ; 2.63 Mohm
* pdet only falls to about 0.2 V at fast, so the first inverter's NMOS is long to keep its current small
XMpan pa pdet VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpap pa pdet VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpbn pb pa VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpbp pb pa VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2n POR_N pb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2p POR_N pb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RAIL DETECTOR
* IB sinks 1 uA from det; W/L = 2 trips at VAUX - VDD = 0.80 V at tt (0.91 V slow, 0.67 V fast)
XMdet IB VDD VAUX VAUX sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis: a second 8 um device joins once tripped, about 0.13 V lower release point
XMhys hy VDD VAUX VAUX sg13_hv_pmos w=8u l=1u ng=2 as=1.6p ad=1.52p ps=12.8u pd=11.04u
XMhsw IB detb hy VAUX sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VAUX-DOMAIN INVERTERS
* L = 2 um limits the crowbar current drawn from VAUX while det moves
XMi1n detb IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p detb IB VAUX VAUX sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2n railh detb VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p railh detb VAUX VAUX sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RAIL_OK TO VDD LEVEL
* taken from det itself, so RAIL_OK stays low while VAUX is still too low to drive the inverters
XMl1n rk IB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1p rk IB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2n RAIL_OK rk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2p RAIL_OK rk VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VAUX PRECHARGE
* a PMOS diode from VDD: it lifts VAUX to VDD - |Vth| at power-up and blocks once the pump is above VDD
XMpre VAUX VAUX VDD VAUX sg13_hv_pmos w=10u l=0.45u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u

* GATE HOLD
* While RAIL_OK is low the driver is off and this switch ties VG to VDD, from below at power-up
* and from above when the clock stops, so VOUT sits at VDD - Vgs. Its gate goes to VAUX once the
* rail is up. Its well is on VG, which the loop holds above VDD except at light load at fast,
* where the well sits up to 0.14 V under VDD.
XMhold VDD railh VG VG sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* AMPLIFIER OUTPUT HOLD
* Ties EA_OUT to the driver's REF while RAIL_OK is low, so that the driver restarts balanced
* rather than from a rail. Off, its gate sits 0.4 V under both terminals.
XMea EA_OUT rk VREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE-SOURCE CLAMP
* two lv PMOS diodes, wells on their sources; about 1.1 V at 12 uA and slow, under 0.2 uA at the normal Vgs
XMc1 cm cm VG VG sg13_lv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u
XMc2 VOUT VOUT cm cm sg13_lv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack
Cw_por_n  POR_N   VSS 3f   ; 20 um to the block edge, 1 via
Cw_ptap   ptap    VSS 2f   ; 10 um between the divider and the detector, 1 via
Cw_pdet   pdet    VSS 2f   ; 10 um from the load to the first inverter, 1 via
Cw_pb     pb      VSS 3f   ; 20 um to the hysteresis switch and the output inverter, 1 via
Cw_ib     IB      VSS 8f   ; 50 um from the pin to the detector, inverter and level shift gates, 3 vias
Cw_detb   detb    VSS 6f   ; 40 um to the hysteresis switch and the second inverter, 2 vias
Cw_railh  railh   VSS 4f   ; 30 um to the gate hold, 1 via
Cw_rk     rk      VSS 5f   ; 10 um from the hv to the lv inverter and 20 um to the output hold, 3 vias
Cw_rail   RAIL_OK VSS 3f   ; 20 um to the block edge, 1 via
Cw_vaux   VAUX    VSS 10f  ; 60 um along the detector, inverter and precharge, 4 vias
Cw_vg     VG      VSS 5f   ; 30 um from the edge to the hold and the clamp, 2 vias
Cw_vout   VOUT    VSS 3f   ; 20 um from the edge to the clamp, 1 via
Cw_ea_out EA_OUT  VSS 3f   ; 20 um from the edge to the output hold, 1 via
Cw_vref   VREF    VSS 3f   ; 20 um from the edge to the output hold, 1 via
.ends ldo_startup
