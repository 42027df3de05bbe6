power-on reset trip points on a slow supply ramp up and down

* SUPPLY AND REFERENCE
* 0 to 0.5 V in 1 us, then up to the corner supply and back down to 0.5 V at 10 mV/us, so
* the reset's delay of about 0.25 us moves each trip point by about 2.5 mV
.param rate=10e3
.param tpeak={1u + (vdd - 0.5) / rate}
.csparam t_top={tpeak}
.csparam t_stop={2 * tpeak}
.csparam ramp_rate={rate}
Vsupply vsrc VSS pwl(0 0 1u 0.5 {tpeak} {vdd} {tpeak + 1u} {vdd} {2 * tpeak} 0.5)
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vground VSS 0 0

* BIAS
Xbias VDD VSS ib_ea ib_cmp ib_gd ib_su ib_vd ib_ff ldo_bias
Rea VDD ib_ea 100k
Rcmp VDD ib_cmp 200k
Rgd VDD ib_gd 100k
Rvd VDD ib_vd 300k
Rff VDD ib_ff 200k

* AUXILIARY RAIL
* The pump's 90 pF output filter with no clock, so VAUX stays at its precharge level and
* RAIL_OK low. The reset takes nothing from VAUX.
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

* START-UP BLOCK
Xstartup VDD VSS VAUX VG VOUT ib_su RAIL_OK POR_N EA_OUT VREF ldo_startup

* NEXT STAGES
* POR_N and RAIL_OK drive the kit gates that take them in ldo_top, VG the pass gate and
* the gate driver's 10 pF, VOUT the bench load. EA_OUT has only its route to the driver,
* since the error amplifier is left out and the output hold keeps it at VREF.
Xbuf_por por_n_buf POR_N VDD VSS sg13g2_buf_1
Cw_por_n POR_N VSS 17f
Cpin_por por_n_buf VSS 113f
Xbuf_rail rail_ok_buf RAIL_OK VDD VSS sg13g2_buf_1
Cw_rail_ok RAIL_OK VSS 17f
Xpass VDD VG VOUT VSS ldo_pass
XCg1 VG VSS cap_cmim w=40u l=42u
XCg2 VG VSS cap_cmim w=40u l=42u
XCg3 VG VSS cap_cmim w=40u l=42u
XCg4 VG VSS cap_cmim w=40u l=42u
Rload VOUT VSS 475
XCload VOUT VSS cap_cmim w=365u l=365u
Cw_ea_out EA_OUT VSS 15f

.control
set num_threads=1
save v(VDD) v(POR_N) i(Vsupply)
tran 10n $&t_stop 0 10n

* TRIP POINTS
* The release is the last rise of POR_N through half the supply before the peak, and the
* reset its first fall after it.
let por_margin = v(POR_N) - 0.5 * v(VDD)
meas tran t_release when por_margin=0 rise=last from=1u to=$&t_top
meas tran t_reset when por_margin=0 fall=1 from=$&t_top
meas tran release_v find v(VDD) at=$&t_release
meas tran reset_v find v(VDD) at=$&t_reset
let hysteresis_v = release_v - reset_v

* POR_N's largest level from a 0.5 V supply to 20 mV under the release
let t_held = 1u + (release_v - 0.02 - 0.5) / ramp_rate
meas tran held_low_v max v(POR_N) from=1u to=$&t_held

echo "release_v = $&release_v"
echo "reset_v = $&reset_v"
echo "hysteresis_v = $&hysteresis_v"
echo "held_low_v = $&held_low_v"
.endc
.end
