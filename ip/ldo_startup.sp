.subckt ldo_startup VDD VSS VAUX VG VOUT IB RAIL_OK POR_N

* POWER-ON RESET
* the diode node follows VDD - |Vth| once VDD passes about 2|Vth|, so POR_N rises near 0.8 to 0.9 V
XMpd pq pq VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpl pq VDD VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMr1n pqb pq VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr1p pqb pq VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr2n POR_N pqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2p POR_N pqb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RAIL DETECTOR
* IB sinks 1 uA from det; W/L = 2 trips at VAUX - VDD = 0.80 V at tt (0.91 V slow, 0.67 V fast)
XMdet IB VDD VAUX VAUX sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis: a second 8 um device joins once tripped, about 0.13 V lower release point
XMhys hy VDD VAUX VAUX sg13_hv_pmos w=8u l=1u ng=2 as=1.6p ad=1.52p ps=12.8u pd=11.04u
XMhsw IB detb hy VAUX sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VAUX-DOMAIN INVERTER
* L = 2 um limits the crowbar current drawn from VAUX while det moves
XMi1n detb IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p detb IB VAUX VAUX sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* pulls VG toward VDD while the gate driver is off, so VOUT follows at VDD - Vgs
XMhold VDD detb VG VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* GATE-SOURCE CLAMP
* two lv PMOS diodes, wells on their sources; about 1.1 V at 12 uA and slow, under 0.2 uA at the normal Vgs
XMc1 cm cm VG VG sg13_lv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u
XMc2 VOUT VOUT cm cm sg13_lv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack
Cw_por_n  POR_N   VSS 3f   ; 20 um to the block edge, 1 via
Cw_ib     IB      VSS 8f   ; 50 um from the pin to the detector, inverter and level shift gates, 3 vias
Cw_detb   detb    VSS 8f   ; 50 um to the hysteresis switch and the gate hold, 3 vias
Cw_rk     rk      VSS 3f   ; 10 um from the hv to the lv inverter, 2 vias
Cw_rail   RAIL_OK VSS 3f   ; 20 um to the block edge, 1 via
Cw_vaux   VAUX    VSS 10f  ; 60 um along the detector, inverter and precharge, 4 vias
Cw_vg     VG      VSS 5f   ; 30 um from the edge to the hold and the clamp, 2 vias
Cw_vout   VOUT    VSS 3f   ; 20 um from the edge to the clamp, 1 via
.ends ldo_startup
