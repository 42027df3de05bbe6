.subckt ldo_ea VDD VSS INP INN OUT IB

* BIAS
* IB draws 5 uA from the diode; the PMOS sources mirror it at L = 2 um (IC 11, Vdsat 0.22 V, gm/gds 48 at tt)
XMpb IB IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMpn nb IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMnb nb nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMpk nk IB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode gate bias: a long diode sits one Vdsat above the sinks' gate
XMnk nk nk VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnp np nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpp np np VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT PAIR
* 5 uA tail, Vdsat 0.19 V at slow under the 0.29 V left by VREF + Vsg
* pair at W/L = 20 and 2.5 uA each: IC 0.56, gm/ID 23, gm 57 uS; wells on the common source
XMt tail IB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XM1 f1 INP tail tail sg13_lv_pmos w=20u l=1u ng=4 as=4p ad=3.8p ps=28u pd=22u
XM2 f2 INN tail tail sg13_lv_pmos w=20u l=1u ng=4 as=4p ad=3.8p ps=28u pd=22u

* FOLDING SINKS AND CASCODES
* 5 uA sinks at W/L = 2 (IC 3.2, Vdsat 0.15 V, gm/gds 29) leave 2.5 uA in each folded branch
XMn1 f1 nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMn2 f2 nb VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMc1 top nk f1 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMc2 OUT nk f2 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u

* CASCODED MIRROR LOAD
XMp1 g1 top VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 g2 top VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1 top np g1 VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMq2 OUT np g2 VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
.ends ldo_ea
