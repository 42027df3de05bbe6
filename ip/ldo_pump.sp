.subckt ldo_pump VDD VSS CLK VAUX

* NON-OVERLAP CLOCK
* NAND pair with a two-inverter delay in each feedback path gives 0.4 ns of dead time at ss (0.5 ns at 105 C)
XMna1 n1 CLK x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMna2 x1 fb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpa1 n1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpa2 n1 fb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb1 n2 clkb x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnb2 x2 fb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb1 n2 clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpb2 n2 fb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMci clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback delays, long channels to stretch the dead time
XMd1n d1 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd1p d1 n1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe1n fb1 d1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe1p fb1 d1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2n d2 n2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMd2p d2 n2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe2n fb2 d2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMe2p fb2 d2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PLATE DRIVERS
* The top plate floats while its bottom plate swings, so the plate is a light load and the
* output stage alone would give 0.1 ns edges. The stage before it is kept small to slow its
* gate, so the plates move in 0.2 ns (0.25 ns at slow) and the supply spike falls by a third.
XMg1n g1 n1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg1p g1 n1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMh1n h1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh1p h1 g1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1n phi1 h1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.4p ad=6.08p ps=51.2u pd=44.16u
XMk1p phi1 h1 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32 as=12.8p ad=12.16p ps=102.4u pd=88.32u
XMg2n g2 n2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMg2p g2 n2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
XMh2n h2 g2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2p h2 g2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2n phi2 h2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.4p ad=6.08p ps=51.2u pd=44.16u
XMk2p phi2 h2 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32 as=12.8p ad=12.16p ps=102.4u pd=88.32u

* FLYING CAPACITORS
* 15 pF each as two 7.5 pF cells (the PCell's largest is 8 pF), top plate on the switched node
XC1a fa phi1 cap_cmim w=70.7u l=70.7u
XC1b fa phi1 cap_cmim w=70.7u l=70.7u
XC2a fb phi2 cap_cmim w=70.7u l=70.7u
XC2b fb phi2 cap_cmim w=70.7u l=70.7u

* RECHARGE SWITCHES
* hv NMOS in one isolated p-well tied to VDD, so no source-body bias at recharge
* W/L 22 gives 0.49 kohm at ss, 1.14 V, -40 C with the gate at the pumped 2.2 V (0.97 kohm at 105 C)
XMr1 VDD fb fa VDD sg13_hv_nmos w=10u l=0.45u ng=4 as=2.2p ad=2.2p ps=14u pd=14u
XMr2 VDD fa fb VDD sg13_hv_nmos w=10u l=0.45u ng=4 as=2.2p ad=2.2p ps=14u pd=14u
Xiso VDD VAUX VSS isolbox w=20u l=12u

* OUTPUT SWITCHES
* hv PMOS, 20 um for 1.25 kohm at ss, 1.14 V, -40 C (1.31 kohm at 105 C); each well follows the higher of its two terminals
XMo1 vp fb fa nw1 sg13_hv_pmos w=20u l=0.45u ng=8 as=4.4p ad=4.4p ps=28u pd=28u
XMo2 vp fa fb nw2 sg13_hv_pmos w=20u l=0.45u ng=8 as=4.4p ad=4.4p ps=28u pd=28u
* Well switches are 2 um. At 1 um the falling plate dragged the well 0.28 V under vp (ss, -40 C),
* and at 4 um their gate charge kicked the well 0.08 V above fa, to 2.73 V at fast.
XMs1a nw1 vp fa nw1 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1b nw1 fa vp nw1 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2a nw2 vp fb nw2 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2b nw2 fb vp nw2 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT FILTER
* 4 kohm and 90 pF keep the corner near 440 kHz. The gate driver draws up to 27 uA at 105 C,
* which through 6 kohm left VAUX at 2.04 V (ff, 1.14 V, 105 C); 4 kohm drops 0.10 V there.
XRf vp VAUX VSS rppd w=0.5u l=7.6u
XCf1 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf2 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf3 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf4 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf5 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf6 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf7 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf8 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf9 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf10 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf11 VAUX VSS cap_cmim w=70.7u l=70.7u
XCf12 VAUX VSS cap_cmim w=70.7u l=70.7u

* SUPPLY DECOUPLING
* 22 pF next to the plate drivers keeps their current spikes local
XCd1 VDD VSS cap_cmim w=70.7u l=70.7u
XCd2 VDD VSS cap_cmim w=70.7u l=70.7u
XCd3 VDD VSS cap_cmim w=70.7u l=70.7u

* WIRE LOADS
* plate routes of about 150 um and the bottom plates' own capacitance to substrate (about 2%)
Cw_phi1 phi1 VSS 0.3p
Cw_phi2 phi2 VSS 0.3p
Cw_fa fa VSS 30f
Cw_fb fb VSS 30f
Cw_vp vp VSS 20f
.ends ldo_pump
