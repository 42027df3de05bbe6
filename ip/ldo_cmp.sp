.subckt ldo_cmp VDD VSS INP INN EN STROBE OUT IB

* ENABLE AND STROBE GATING
Xen_n  enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; minimum inverter, drives three switch gates
Xen_p  enb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; L=0.25 um cuts the off leakage 6x at 105 C
Xsb_na sb STROBE sbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; NAND2, sb low only while STROBE and EN are high
Xsb_nb sbm EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; series pair at twice the width
Xsb_pa sb STROBE VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; drives the clocked tail and the four resets
Xsb_pb sb EN VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS MIRROR
* The supply switches sit on the sources, so with EN low no path is left from VDD to IB.
Xsw_b  vsb enb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; triode, 9 mV at 2.5 uA; L=0.5 um for low leakage
Xsw_1  vs1 enb VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u        ; 3x Xsw_b at 3x the current, so the sources drop alike
Xsw_2  vs2 enb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; copy of Xsw_b
Xmb    IB IB vsb VDD sg13_lv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           ; diode, gm/ID 12 at 2.5 uA, VSG 0.47 V; L=2 um for ro and matching
Xm1    tail1 IB vs1 VDD sg13_lv_pmos w=18u l=2u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u      ; 3 units, 7.5 uA; VDSAT 0.16 V against 0.33 V of VSD at ss, 1.14 V
Xm2    tail2 IB vs2 VDD sg13_lv_pmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u        ; 1 unit, 2.5 uA

* PREAMPLIFIER, FIRST STAGE
* IB follows the bias block's constant-gm reference, about 1.5x at fast and 0.65x at slow, so
* I*R of the loads rises with temperature. The loads are sized for 0.45 V at fast, where
* tail1 is lowest (0.63 V), which leaves 0.32 V at tt and a gain near 8 at every corner.
Xa_p   o1p INP tail1 tail1 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; WL=80 um2: 0.35 mV pair sigma; gm/ID 27 at 3.75 uA, weak inversion
Xa_n   o1n INN tail1 tail1 sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; own well on tail1 for headroom at 0.40 V; 0.33 pF on INP
Xra_p  o1p VSS VSS rppd w=1u l=40u b=7                                                           ; 85 kohm; rppd loads add about 0.05 mV, far below an NMOS load
Xra_n  o1n VSS VSS rppd w=1u l=40u b=7

* PREAMPLIFIER, SECOND STAGE
* This stage divides the latch offset by the full gain (about 75) and keeps the latch kick off
* the first stage. The kick must not reach the inputs: through 13 kohm on INP, against 1 kohm
* on INN, it turns into about 1 mV of offset.
Xb_p   o2n o1p tail2 tail2 sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   ; WL=32 um2: 0.55 mV, 0.07 mV at the input; gm/ID 27 at 1.25 uA
Xb_n   o2p o1n tail2 tail2 sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   ; drains crossed, so o2p falls with INP like o1p
Xrb_p  o2p VSS VSS rppd w=0.5u l=46u b=11                                                        ; 288 kohm, 0.36 V at tt and 0.50 V at fast, gain near 9
Xrb_n  o2n VSS VSS rppd w=0.5u l=46u b=11

* STRONGARM LATCH
Xlt    lt sb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u          ; clocked tail; L=0.5 um keeps the off leakage near 3 nA at fast
Xl1    lx o2p lt VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u         ; 1.6 mV pair sigma, 0.02 mV at the input; well on VDD keeps the kick low
Xl2    ly o2n lt VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Xl3    lp ln lx VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; cross-coupled pair, offset divided by the preamplifier gain
Xl4    ln lp ly VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xl5    lp ln VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xl6    ln lp VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr1    lp sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; reset switches, minimum size for 100 ns of reset
Xr2    ln sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr3    lx sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xr4    ly sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR OUTPUT LATCH
* Both latch outputs rest low, so the inverters turn them into active-low set and reset.
Xip_n  lpb lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; equal inverters load lp and ln alike
Xip_p  lpb lp VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_n  lnb ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xin_p  lnb ln VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_na  q lpb qm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; NAND2, q = !(lpb & qb); timing is relaxed, so near minimum
Xq_nb  qm qb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_pa  q lpb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xq_pb  q qb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_na qb lnb qbm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; NAND2, qb = !(lnb & q)
Xqb_nb qbm q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_pa qb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_pb qb q VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xo_n   OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; OUT = q, buffered so the pin load stays off the latch
Xo_p   OUT qb VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* 0.1 fF per um of route plus 1 fF per via stack
Cw_inp   INP   VSS 6f    ; 40 um into the common-centroid pair, 2 vias
Cw_inn   INN   VSS 6f
Cw_tail1 tail1 VSS 5f    ; 30 um across the pair, 2 vias
Cw_tail2 tail2 VSS 4f    ; 20 um, 2 vias
Cw_ib    IB    VSS 6f    ; 40 um from the pin to the mirror gates, 2 vias
Cw_o1p   o1p   VSS 7f    ; 40 um from the drains to the load and the second stage, 3 vias
Cw_o1n   o1n   VSS 7f
Cw_o2p   o2p   VSS 9f    ; 60 um to the load and the latch, 3 vias
Cw_o2n   o2n   VSS 9f
Cw_enb   enb   VSS 7f    ; 40 um to the three switches, 3 vias
Cw_sb    sb    VSS 8f    ; 30 um to the clocked tail and 4 resets, 5 vias
Cw_lp    lp    VSS 3f    ; 10 um to the inverter, 2 vias
Cw_ln    ln    VSS 3f
Cw_out   OUT   VSS 3f    ; 20 um to the pin, 1 via

.ends ldo_cmp
