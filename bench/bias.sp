bias reference start-up on a 10 us supply ramp, loaded by its next stages
.csparam vdd_corner={vdd}

* SUPPLY AND REFERENCE
Vsupply vsrc VSS pwl(0 0 10u {vdd})
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vground VSS 0 0

* AUXILIARY RAIL
* VAUX follows the pump's output in the startup bench at tt, scaled with the corner
* supply. It leaves 0 V near VDD = 0.45 V and passes VDD + 0.8 V near 9 us.
.param kaux={vdd / 1.2}
Vaux auxsrc VSS pwl(0 0 4u {0.03*kaux} 5u {0.12*kaux} 6u {0.27*kaux} 7u {0.56*kaux} 7.5u {0.88*kaux}
+ 8u {1.30*kaux} 8.5u {1.64*kaux} 9u {1.88*kaux} 9.5u {1.96*kaux} 10u {2.08*kaux} 10.5u {2.19*kaux}
+ 11u {2.23*kaux} 12u {2.25*kaux})
Raux auxsrc VAUX 1k

* TRIM COMPARATOR CONTROL
* enabled 4 us after the ramp, as the trim search does, and left in reset
Vcmp_en en_src VSS pwl(0 0 14u 0 14.0002u {vdd})
Rcmp_en en_src CMP_EN 1k
Vstrobe strobe_src VSS 0
Rstrobe strobe_src CMP_STROBE 1k

* BIAS BLOCK
* Each output feeds its block through a 0 V source that reads the current.
Vmbias VDD vdd_bias 0
Xbias vdd_bias VSS ib_ea ib_cmp ib_gd ib_su ib_vd ib_ff ldo_bias
Vmea ea_ib ib_ea 0
Vmcmp cmp_ib ib_cmp 0
Vmgd gd_ib ib_gd 0
Vmsu su_ib ib_su 0
Vmvd vd_ib ib_vd 0
Vmff ff_ib ib_ff 0

* NEXT STAGES
* The loop is closed at code 16 with the 2 mA bench load, as in the core without its pump.
Xea VDD VSS FB VREF EA_OUT ea_ib ldo_ea
Xgd VAUX VSS EA_OUT VREF VG gd_ib RAIL_OK ldo_gd
Xpass VDD VG VOUT VSS ldo_pass
Xff VDD VSS ff_ib VG ldo_ff
Xdiv VOUT VSS VDD FB FB_SENSE VSS VSS VSS VSS VDD ldo_div
Xcmp VDD VSS FB_SENSE VREF CMP_EN CMP_STROBE CMP_OUT cmp_ib ldo_cmp
Xvdet VDD VSS VREF vd_ib VDD_OK ldo_vdet
Xstartup VDD VSS VAUX VG VOUT su_ib RAIL_OK POR_N EA_OUT VREF ldo_startup
Rload VOUT VSS 475
XCload VOUT VSS cap_cmim w=365u l=365u

* LOGIC INPUTS
Xbuf_por  por_n_buf   POR_N   VDD VSS sg13g2_buf_1
Xbuf_rail rail_ok_buf RAIL_OK VDD VSS sg13g2_buf_1
Xbuf_vdd  vdd_ok_buf  VDD_OK  VDD VSS sg13g2_buf_1
Xbuf_cmp  cmp_out_buf CMP_OUT VDD VSS sg13g2_buf_1

* WIRE LOADS
* as in ldo_core and ldo_top
Cw_rail_ok RAIL_OK VSS 17f
Cw_vdd_ok VDD_OK VSS 12f
Cw_por_n POR_N VSS 17f
Cw_cmp_en CMP_EN VSS 8f
Cw_cmp_strobe CMP_STROBE VSS 8f
Cw_cmp_out CMP_OUT VSS 8f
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

* 1 Tohm from each node to ground (rshunt), as in the power-up benches; without it the run at
* slow stops at the ramp's end with the timestep too small (doc/failures.md)
.options method=gear rshunt=1e12
.control
set num_threads=1
save i(Vmea) i(Vmcmp) i(Vmgd) i(Vmsu) i(Vmvd) i(Vmff) i(Vmbias) v(VOUT) v(RAIL_OK) v(VDD)
tran 10n 30u 0 10n uic

* SETTLED CURRENTS
* Every block is enabled by 28 us: the gate driver by RAIL_OK and the comparator by CMP_EN.
meas tran ea_avg avg i(Vmea) from=28u to=30u
meas tran cmp_avg avg i(Vmcmp) from=28u to=30u
meas tran gd_avg avg i(Vmgd) from=28u to=30u
meas tran su_avg avg i(Vmsu) from=28u to=30u
meas tran vd_avg avg i(Vmvd) from=28u to=30u
meas tran ff_avg avg i(Vmff) from=28u to=30u
meas tran bias_avg avg i(Vmbias) from=28u to=30u
meas tran vout_v avg v(VOUT) from=28u to=30u
let ib_ea_ua = ea_avg * 1e6
let ib_cmp_ua = cmp_avg * 1e6
let ib_gd_ua = gd_avg * 1e6
let ib_su_ua = su_avg * 1e6
let ib_vd_ua = vd_avg * 1e6
let ib_ff_ua = ff_avg * 1e6
let iq_bias_ua = bias_avg * 1e6
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_gd_ua = $&ib_gd_ua"
echo "ib_su_ua = $&ib_su_ua"
echo "ib_vd_ua = $&ib_vd_ua"
echo "ib_ff_ua = $&ib_ff_ua"
echo "iq_bias_ua = $&iq_bias_ua"
echo "vout_v = $&vout_v"

* RAIL_OK AND START TIME
let half = 0.5 * vdd_corner
meas tran t_rail when v(RAIL_OK)=$&half rise=1
let t_rail_ok_us = t_rail * 1e6
echo "t_rail_ok_us = $&t_rail_ok_us"
* A reference that stayed off prints no start_us, so the row fails as not measured.
if ea_avg < 2.5e-6
  echo "bias_dead = 1"
else
  let ea_target = 0.9 * ea_avg
  meas tran t_start when i(Vmea)=$&ea_target rise=1
  let start_us = t_start * 1e6
  echo "start_us = $&start_us"
end
.endc

.end
