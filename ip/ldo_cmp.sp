.subckt ldo_cmp VDD VSS INP INN EN STROBE OUT IB

* ENABLE AND STROBE GATING
Xen_n  enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen_p  enb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_na sb STROBE sbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_nb sbm EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_pa sb STROBE VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_pb sb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS MIRROR
Xsw_b  vsb enb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsw_1  vs1 enb VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xsw_2  vs2 enb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmb    IB IB vsb VDD sg13_lv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xm1    tail1 IB vs1 VDD sg13_lv_pmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u
Xm2    tail2 IB vs2 VDD sg13_lv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* PREAMPLIFIER, FIRST STAGE
Xa_p   o1p INP tail1 tail1 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
Xa_n   o1n INN tail1 tail1 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
Xra_p  o1p VSS VSS rppd w=1u l=40u b=7
Xra_n  o1n VSS VSS rppd w=1u l=40u b=7

* PREAMPLIFIER, SECOND STAGE
Xb_p   o2n o1p tail2 tail2 sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xb_n   o2p o1n tail2 tail2 sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
Xrb_p  o2p VSS VSS rppd w=0.5u l=46u b=11
Xrb_n  o2n VSS VSS rppd w=0.5u l=46u b=11

* STRONGARM LATCH
Xlt    lt sb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xl1    lx o2p lt VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xl2    ly o2n lt VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xl3    lp ln lx VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xl4    ln lp ly VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xl5    lp ln VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xl6    ln lp VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr1    lp sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr2    ln sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr3    lx sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr4    ly sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR OUTPUT LATCH
Xip_n  lpb lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xip_p  lpb lp VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_n  lnb ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xin_p  lnb ln VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_na  q lpb qm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_nb  qm qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_pa  q lpb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xq_pb  q qb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_na qb lnb qbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_nb qbm q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_pa qb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_pb qb q VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xo_n   OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xo_p   OUT qb VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* 0.1 fF per um of route plus 1 fF per via stack
Cw_inp   INP   VSS 6f
Cw_inn   INN   VSS 6f
Cw_tail1 tail1 VSS 5f
Cw_tail2 tail2 VSS 4f
Cw_ib    IB    VSS 6f
Cw_o1p   o1p   VSS 7f
Cw_o1n   o1n   VSS 7f
Cw_o2p   o2p   VSS 9f
Cw_o2n   o2n   VSS 9f
Cw_enb   enb   VSS 7f
Cw_sb    sb    VSS 8f
Cw_lp    lp    VSS 3f
Cw_ln    ln    VSS 3f
Cw_out   OUT   VSS 3f

.ends ldo_cmp
