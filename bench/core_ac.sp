LDO regulation loop in AC with VAUX from a bench source: supply rejection and loop gain
.include $ROOT/ip/ldo_core.sp

* SUPPLY, REFERENCE AND AUXILIARY RAIL
Vsupply vsrc VSS dc {vdd} ac {acvdd}
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vground VSS 0 0
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vaux auxs VSS {vaux}
XRaux auxs VAUX VSS rppd w=0.5u l=7.6u
XCaux VAUX VSS cap_cmim w=245u l=245u

* REGULATOR WITHOUT THE PUMP
Xbias VDD VSS ib_ea ib_cmp ib_gd ib_su ib_vd ib_ff ldo_bias
Xstartup VDD VSS VAUX VG VOUT ib_su rail_ok por_n EA_OUT VREF ldo_startup
Xvdet VDD VSS VREF ib_vd vdd_ok ldo_vdet
Xea VDD VSS FB VREF EA_OUT ib_ea ldo_ea
Xgd VAUX VSS EA_OUT VREF VG ib_gd rail_ok ldo_gd
Xpass VDD VG VOUT VSS ldo_pass
Xff VDD VSS ib_ff VG ldo_ff
Xdiv VSENSE VSS VDD FB FB_SENSE VSS VSS VSS VSS VDD ldo_div
Xcmp VDD VSS FB_SENSE VREF VSS VSS cmp_out ib_cmp ldo_cmp

* LOOP INJECTION AND LOAD
Vinj VSENSE VOUT dc 0 ac {acinj}
Rload VOUT VSS {0.95 / iload}
XCload VOUT VSS cap_cmim w=365u l=365u

.param acvdd=1 acinj=0 vaux=2.25
.options method=gear reltol=1e-4 vntol=1e-7
* KLU breaks .noise
.options sparse
.control
set num_threads=1
op

* OPERATING POINT
let vout_v = v(VOUT)
let vg_v = v(VG)
let vaux_v = v(VAUX)
let rail_ok_v = v(rail_ok)
let ff_ua = @n.xff.xmg.nsg13_lv_nmos[ids] * 1e6
let pass_gm_ms = @n.xpass.xm1.nsg13_lv_nmos[gm] * 1e3
let pass_gds_ms = @n.xpass.xm1.nsg13_lv_nmos[gds] * 1e3
let pass_gmb_ms = @n.xpass.xm1.nsg13_lv_nmos[gmb] * 1e3
echo "vout_v = $&vout_v"
echo "vg_v = $&vg_v"
echo "vaux_v = $&vaux_v"
echo "rail_ok_v = $&rail_ok_v"
echo "ff_ua = $&ff_ua"
echo "pass_gm_ms = $&pass_gm_ms"
echo "pass_gds_ms = $&pass_gds_ms"
echo "pass_gmb_ms = $&pass_gmb_ms"

* SUPPLY REJECTION
ac dec 20 1k 100meg
let psr = -db(v(VOUT))
let ff_gain = db(v(xff.out))
meas ac ff_gain_db find ff_gain at=5meg
meas ac psr_100k find psr at=100k
meas ac psr_700k find psr at=700k
meas ac psr_1meg find psr at=1meg
meas ac psr_2meg find psr at=2meg
meas ac psr_5meg find psr at=5meg
meas ac psr_10meg find psr at=10meg
meas ac psr_20meg find psr at=20meg
meas ac psr_50meg find psr at=50meg
meas ac psr_100meg find psr at=99meg
meas ac psr_min min psr

* LOOP GAIN
alterparam acvdd=0
alterparam acinj=1
reset
ac dec 20 1k 100meg
let tl = -v(VOUT)/v(VSENSE)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac f_cross when tmag=0
meas ac ph_cross find tph at=f_cross
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"

* OUTPUT NOISE
* an estimate at the DC point with VAUX from the bench source, so without the pump
alterparam acvdd=1
alterparam acinj=0
reset
noise v(VOUT) Vsupply dec 20 10k 100meg
let vn_out_uvrms = onoise_total * 1e6
echo "vn_out_uvrms = $&vn_out_uvrms"
.endc
.end
