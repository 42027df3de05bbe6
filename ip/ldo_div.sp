* Trim divider with 32 taps and a 5-level NMOS tree, written by tools/gen_div.py
.subckt ldo_div VSENSE VSS VDD FB FB_SENSE T0 T1 T2 T3 T4

* STRING
* 22.3 kohm, 32 segments of 49.9 ohm and 31.0 kohm: 54.9 kohm, 17 uA at 0.95 V
* top and bottom are one width and two contacts each, so their ratio holds within 0.02% over corners
* FB_SENSE is half a segment under the code-16 tap, so the search ends centred on the target
XRbottom tap0 VSS VSS rppd w=1u l=86.54u
XRs1 tap1 tap0 VSS rppd w=4u l=0.5u
XRs2 tap2 tap1 VSS rppd w=4u l=0.5u
XRs3 tap3 tap2 VSS rppd w=4u l=0.5u
XRs4 tap4 tap3 VSS rppd w=4u l=0.5u
XRs5 tap5 tap4 VSS rppd w=4u l=0.5u
XRs6 tap6 tap5 VSS rppd w=4u l=0.5u
XRs7 tap7 tap6 VSS rppd w=4u l=0.5u
XRs8 tap8 tap7 VSS rppd w=4u l=0.5u
XRs9 tap9 tap8 VSS rppd w=4u l=0.5u
XRs10 tap10 tap9 VSS rppd w=4u l=0.5u
XRs11 tap11 tap10 VSS rppd w=4u l=0.5u
XRs12 tap12 tap11 VSS rppd w=4u l=0.5u
XRs13 tap13 tap12 VSS rppd w=4u l=0.5u
XRs14 tap14 tap13 VSS rppd w=4u l=0.5u
XRs15 tap15 tap14 VSS rppd w=4u l=0.5u
XRs16a FB_SENSE tap15 VSS rppd w=8u l=0.5u
XRs16b tap16 FB_SENSE VSS rppd w=8u l=0.5u
XRs17 tap17 tap16 VSS rppd w=4u l=0.5u
XRs18 tap18 tap17 VSS rppd w=4u l=0.5u
XRs19 tap19 tap18 VSS rppd w=4u l=0.5u
XRs20 tap20 tap19 VSS rppd w=4u l=0.5u
XRs21 tap21 tap20 VSS rppd w=4u l=0.5u
XRs22 tap22 tap21 VSS rppd w=4u l=0.5u
XRs23 tap23 tap22 VSS rppd w=4u l=0.5u
XRs24 tap24 tap23 VSS rppd w=4u l=0.5u
XRs25 tap25 tap24 VSS rppd w=4u l=0.5u
XRs26 tap26 tap25 VSS rppd w=4u l=0.5u
XRs27 tap27 tap26 VSS rppd w=4u l=0.5u
XRs28 tap28 tap27 VSS rppd w=4u l=0.5u
XRs29 tap29 tap28 VSS rppd w=4u l=0.5u
XRs30 tap30 tap29 VSS rppd w=4u l=0.5u
XRs31 tap31 tap30 VSS rppd w=4u l=0.5u
XRs32 tap32 tap31 VSS rppd w=4u l=0.5u
XRtop VSENSE tap32 VSS rppd w=1u l=120.3u

* BIT COMPLEMENTS
XMi0n T0b T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi0p T0b T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1n T1b T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p T1b T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n T2b T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p T2b T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi3n T3b T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi3p T3b T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi4n T4b T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi4p T4b T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAP TREE
* L = 0.5 um keeps the switches well above threshold at 0.4 V and -40 C; they carry no string current.
* Code k selects tap 32 - k, so a higher code lowers the feedback ratio and raises VOUT.
XMs0_0a n1_0 T0b tap32 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_0b n1_0 T0 tap31 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_2a n1_1 T0b tap30 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_2b n1_1 T0 tap29 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_4a n1_2 T0b tap28 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_4b n1_2 T0 tap27 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_6a n1_3 T0b tap26 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_6b n1_3 T0 tap25 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_8a n1_4 T0b tap24 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_8b n1_4 T0 tap23 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_10a n1_5 T0b tap22 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_10b n1_5 T0 tap21 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_12a n1_6 T0b tap20 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_12b n1_6 T0 tap19 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_14a n1_7 T0b tap18 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_14b n1_7 T0 tap17 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_16a n1_8 T0b tap16 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_16b n1_8 T0 tap15 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_18a n1_9 T0b tap14 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_18b n1_9 T0 tap13 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_20a n1_10 T0b tap12 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_20b n1_10 T0 tap11 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_22a n1_11 T0b tap10 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_22b n1_11 T0 tap9 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_24a n1_12 T0b tap8 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_24b n1_12 T0 tap7 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_26a n1_13 T0b tap6 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_26b n1_13 T0 tap5 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_28a n1_14 T0b tap4 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_28b n1_14 T0 tap3 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_30a n1_15 T0b tap2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0_30b n1_15 T0 tap1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_0a n2_0 T1b n1_0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_0b n2_0 T1 n1_1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_2a n2_1 T1b n1_2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_2b n2_1 T1 n1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_4a n2_2 T1b n1_4 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_4b n2_2 T1 n1_5 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_6a n2_3 T1b n1_6 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_6b n2_3 T1 n1_7 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_8a n2_4 T1b n1_8 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_8b n2_4 T1 n1_9 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_10a n2_5 T1b n1_10 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_10b n2_5 T1 n1_11 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_12a n2_6 T1b n1_12 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_12b n2_6 T1 n1_13 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_14a n2_7 T1b n1_14 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1_14b n2_7 T1 n1_15 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_0a n3_0 T2b n2_0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_0b n3_0 T2 n2_1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_2a n3_1 T2b n2_2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_2b n3_1 T2 n2_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_4a n3_2 T2b n2_4 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_4b n3_2 T2 n2_5 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_6a n3_3 T2b n2_6 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2_6b n3_3 T2 n2_7 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3_0a n4_0 T3b n3_0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3_0b n4_0 T3 n3_1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3_2a n4_1 T3b n3_2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3_2b n4_1 T3 n3_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4_0a FB T4b n4_0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4_0b FB T4 n4_1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ldo_div
