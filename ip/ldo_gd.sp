.subckt ldo_gd VAUX VSS IN REF VG IB EN

* BIAS AND ENABLE
* EN at VDD level gates the 2.5 uA from the bias block, so the whole driver is off until the rail is up
XMen gb EN IB VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgb gb gb VAUX VAUX sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* INPUT PAIR
* 3 uA tail; hv PMOS at W/L = 10 and 1.5 uA each sits at IC 1.3 and gm/ID 15 (19 at slow), gm 22 uS
XMt tail gb VAUX VAUX sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XM1 d1 IN tail tail sg13_hv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u
XM2 d2 REF tail tail sg13_hv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u

* CURRENT MIRRORS
* 1:4 into the output: Gm = 4 gm1, about 90 uS at tt, with 6 uA in each output branch
* hv NMOS mirrors at L = 2 um (IC 5.8, gm/gds 99), hv PMOS at L = 1 um (IC 5, Vdsat 0.17 V under the 0.2 V of headroom)
XMd1 d1 d1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2 d2 d2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn3 p3 d1 VSS VSS sg13_hv_nmos w=8u l=2u ng=4 as=1.6p ad=1.52p ps=12.8u pd=11.04u
XMn4 VG d2 VSS VSS sg13_hv_nmos w=8u l=2u ng=4 as=1.6p ad=1.52p ps=12.8u pd=11.04u
XMp3 p3 p3 VAUX VAUX sg13_hv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u
XMp4 VG p3 VAUX VAUX sg13_hv_pmos w=10u l=1u ng=2 as=2p ad=1.9p ps=14.4u pd=12.76u

* COMPENSATION
* Miller Cc sets the 0.5 MHz crossover; Rz above 1/Gm puts the zero in the left half-plane
XCc1 VG cz cap_cmim w=27u l=27u
XCc2 VG cz cap_cmim w=27u l=27u
XCc3 VG cz cap_cmim w=27u l=27u
XCc4 VG cz cap_cmim w=27u l=27u
XCc5 VG cz cap_cmim w=27u l=27u
XRz cz IN VSS rppd w=0.5u l=28u

* GATE CAPACITOR
* 10 pF keeps C_gd/C_VG under 1/25 with the pass device's 0.5 pF of overlap
XCg1 VG VSS cap_cmim w=40u l=42u
XCg2 VG VSS cap_cmim w=40u l=42u
XCg3 VG VSS cap_cmim w=40u l=42u
XCg4 VG VSS cap_cmim w=40u l=42u
.ends ldo_gd
