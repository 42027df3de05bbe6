* NMOS source-follower pass device
.subckt ldo_pass VDD VG VOUT VSS

* 10 rows of 110 um in 5 um fingers: W = 1100 um, L = 0.5 um
* IC near 1 at 2 mA and 105 C keeps Vdsat under the 0.19 V of dropout and gm/gds above 20
* body at VSS, so 0.95 V of source-body bias is part of every Vgs figure
XM1 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM2 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM3 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM4 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM5 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM6 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM7 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM8 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM9 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u
XM10 VDD VG VOUT VSS sg13_lv_nmos w=110u l=0.5u ng=22 as=22.4p ad=20.9p ps=129u pd=118u

* WIRE LOADS
* gate and source straps of about 200 um across the array
Cw_vg VG VSS 40f
Cw_vout VOUT VSS 60f
.ends ldo_pass
