.subckt ldo_cmp VDD VSS INP INN EN STROBE OUT IB

* ENABLE AND STROBE GATING
Xen_n  enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter, drives two switch gates
Xen_p  enb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_na sb STROBE sbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 sb = !(STROBE & EN), series pair at twice minimum width
Xsb_nb sbm EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsb_pa sb STROBE VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 20 fF of latch gates on sb, edges near 0.1 ns
Xsb_pb sb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS MIRROR
Xsw_b  vsb enb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; supply switch, full VDD on the gate, about 20 mV at 2.5 uA; L=0.5 um keeps the off leakage low
Xsw_t  vst enb VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; four times Xsw_b at four times the current, so both mirror sources drop alike
Xmb    IB IB vsb VDD sg13_lv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; diode, W/L=3 at 2.5 uA, gm/ID about 10, VSG about 0.52 V at tt; long L for ro and matching
Xmt    tail IB vst VDD sg13_lv_pmos w=24u l=2u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; tail 4 x Xmb = 10 uA, Vdsat near 0.12 V leaves 0.2 V of Vds at ss, 1.14 V

* PREAMPLIFIER
Xin_p  dp INP tail tail sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; 5 uA at W/L=80, gm/ID about 25 (weak inversion); WL=80 um2 gives 0.35 mV pair sigma
Xin_n  dn INN tail tail sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  ; well tied to tail for headroom with the input at 0.40 V
Xrl_p  dp VSS VSS rppd w=1u l=48u b=7  ; 101 kohm load, 0.5 V output common mode, gain gm*R near 12; rppd matches far better than an NMOS load
Xrl_n  dn VSS VSS rppd w=1u l=48u b=7
Xcl_p  dp VSS cap_cmim w=18u l=18u  ; 0.49 pF holds dp against the latch kick, which 13 kohm at INP against 1 kohm at INN would turn into about 1 mV of offset
Xcl_n  dn VSS cap_cmim w=18u l=18u  ; output pole near 3 MHz, settled well inside the 100 ns reset

* STRONGARM LATCH
Xlt    lt sb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; clocked tail, minimum L for speed
Xl1    lx dp lt lt sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; WL=4 um2, about 1.6 mV pair sigma before the preamp gain; well on lt for headroom
Xl2    ly dn lt lt sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Xl3    lp ln lx VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; cross-coupled PMOS, attenuated by the input integration gain
Xl4    ln lp ly VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xl5    lp ln VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cross-coupled NMOS, turn on last
Xl6    ln lp VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr1    lp sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset switches, 100 ns of reset is ample
Xr2    ln sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr3    lx sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr4    ly sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR OUTPUT LATCH
Xip_n  lpb lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; equal minimum inverters load both latch outputs alike
Xip_p  lpb lp VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_n2 lnb ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xin_p2 lnb ln VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_na  q lpb qm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 set side, q = !(lpb & qb)
Xq_nb  qm qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_pa  q lpb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xq_pb  q qb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_na qb lnb qbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND2 reset side, qb = !(lnb & q)
Xqb_nb qbm q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_pa qb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_pb qb q VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xo_n   OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; OUT = q, buffered so the pin load stays off the latch
Xo_p   OUT qb VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* 0.1 fF per um of route plus 1 fF per via stack
Cw_inp  INP  VSS 6f    ; 40 um into the common-centroid pair, 2 vias
Cw_inn  INN  VSS 6f
Cw_tail tail VSS 5f    ; 30 um across the pair, 2 vias
Cw_ib   IB   VSS 6f    ; 40 um pin to diode and tail gates, 2 vias
Cw_dp   dp   VSS 10f   ; 70 um drain to load and latch, 3 vias
Cw_dn   dn   VSS 10f
Cw_enb  enb  VSS 6f    ; 30 um to both switches, 3 vias
Cw_sb   sb   VSS 8f    ; 30 um to the clocked tail and 4 resets, 5 vias
Cw_lp   lp   VSS 3f    ; 10 um to the inverter, 2 vias
Cw_ln   ln   VSS 3f
Cw_out  OUT  VSS 3f    ; 20 um to the pin, 1 via

.ends ldo_cmp
