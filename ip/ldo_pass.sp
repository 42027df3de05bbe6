.subckt ldo_pass VDD VG VOUT VSS

* 1100 um in 220 fingers of 5 um, L = 0.5 um
* IC near 1 at 2 mA and 105 C keeps Vdsat at 0.16 V under the 0.19 V of dropout
* body at VSS, so 0.95 V of source-body bias is in every Vgs figure
XM1 VDD VG VOUT VSS sg13_lv_nmos w=1100u l=0.5u ng=220 as=224p ad=209p ps=1290u pd=1180u
.ends ldo_pass
