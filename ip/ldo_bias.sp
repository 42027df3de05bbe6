.subckt ldo_bias VDD VSS IB_EA IB_CMP IB_GD IB_SU IB_VD IB_FF

* BETA MULTIPLIER
* The VGS difference is taken on the PMOS pair, because lv PMOS keeps gm/gds
* near 300 at L = 2 um where lv NMOS has about 30. xmp1 must be the diode: with
* the 8x device as diode, a second state with xmn2 in triode holds 90 uA.
xmp1 pgate pgate VDD VDD sg13_lv_pmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 1x diode, 1.08 uA, gm/ID 21, IC 0.8, 2 um fingers
xmp2 ngate pgate sp sp sg13_lv_pmos w=96u l=2u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u ; 8x, IC 0.1, well on its source to drop the body effect
xr1 VDD sp VSS rppd w=0.5u l=39u b=3 ; 81 kOhm, 85 mV at tt sets 1.04 uA
xmn1c pgate hgate n1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode, hgate is one lv VGS above ngate so n1 follows ngate
xmn1 n1 ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmn2
xmn2 ngate ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit diode, gm/ID 18, IC 1.3, L = 2 um for matching

* START-UP
* The detector watches hgate, the last node to come up, because xmn1c blocks
* the 1x branch until the hv branch runs. A detector on ngate let the kick fade
* at VDD = 0.9 V in the slow corner with the loop still stalled.
xmpull su hgate VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, 0.09 uA once up (0.17 uA at fast)
xmdet su hgate VSS VSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two hv diode fingers, 0.5 uA against xmpull
xmkick pgate su ngate VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; source on ngate, off by 0.3 V once up

* LV OUTPUTS
* The sinks run about 15% above the unit ratio because their drains sit near
* 0.65 V and the diode at 0.29 V. The ratio of xmph to xmp1 takes that up.
xmea IB_EA ngate VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 units, IC 1.7, saturated from 0.15 V
xmcmp IB_CMP ngate VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 units
xmvd IB_VD ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 unit for the supply detector
xmff IB_FF ngate VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 units for the supply feed-forward

* HV OUTPUTS
xmph hgate pgate VDD VDD sg13_lv_pmos w=13.5u l=2u ng=7 as=2.854p ad=2.854p ps=18.39u pd=18.39u ; 1.125x of xmp1, 1.24 uA into the hv diode
xmh0 hgate hgate VSS VSS sg13_hv_nmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; hv diode, 0.25 uA a finger, gm/ID 14, IC 1.9
xmgd IB_GD hgate VSS VSS sg13_hv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10 fingers, L = 4 um for gm/gds above 400 at 1.2 to 2.7 V
xmsu IB_SU hgate VSS VSS sg13_hv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 fingers, VDSAT 0.14 V so saturated from 0.3 V

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack
Cw_pgate pgate VSS 12f ; 80 um across the PMOS array, 4 vias
Cw_ngate ngate VSS 11f ; 60 um to the sinks and start-up, 5 vias
Cw_hgate hgate VSS 8f ; 50 um, 3 vias
Cw_sp sp VSS 5f ; 30 um from the resistor, 2 vias
Cw_ea IB_EA VSS 3f ; 20 um to the block edge, 1 via
Cw_cmp IB_CMP VSS 3f
Cw_gd IB_GD VSS 3f
Cw_su IB_SU VSS 3f
Cw_vd IB_VD VSS 3f
Cw_ff IB_FF VSS 3f

.ends ldo_bias
