.subckt ldo_core VDD VSS VOUT VSENSE VREF CLK T0 T1 T2 T3 T4 CMP_EN CMP_STROBE CMP_OUT RAIL_OK VDD_OK POR_N

* BIAS AND AUXILIARY RAIL
Xbias VDD VSS ib_ea ib_cmp ib_gd ib_su ib_vd ib_ff ldo_bias
Xpump VDD VSS CLK VAUX ldo_pump
Xstartup VDD VSS VAUX VG VOUT ib_su RAIL_OK POR_N EA_OUT VREF ldo_startup
Xvdet VDD VSS VREF ib_vd VDD_OK ldo_vdet

* REGULATION LOOP
Xea VDD VSS FB VREF EA_OUT ib_ea ldo_ea
Xgd VAUX VSS EA_OUT VREF VG ib_gd RAIL_OK ldo_gd
Xpass VDD VG VOUT VSS ldo_pass
Xff VDD VSS ib_ff VG ldo_ff
Xdiv VSENSE VSS VDD FB FB_SENSE T0 T1 T2 T3 T4 ldo_div

* TRIM COMPARATOR
Xcmp VDD VSS FB_SENSE VREF CMP_EN CMP_STROBE CMP_OUT ib_cmp ldo_cmp

* WIRE LOADS
* 0.1 fF per um of route and 1 fF a via stack between the blocks
Cw_vref VREF VSS 30f
Cw_fb FB VSS 15f
Cw_fb_sense FB_SENSE VSS 15f
Cw_ea_out EA_OUT VSS 15f
Cw_vaux VAUX VSS 40f
Cw_vg VG VSS 30f
Cw_ib_ea ib_ea VSS 10f
Cw_ib_cmp ib_cmp VSS 10f
Cw_ib_gd ib_gd VSS 15f
Cw_ib_su ib_su VSS 15f
Cw_ib_vd ib_vd VSS 10f
Cw_ib_ff ib_ff VSS 10f
.ends ldo_core
