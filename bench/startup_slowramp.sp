LDO power-up and trim on a slow supply ramp: 0 to 1.0 V in 10 us, then to the corner supply in 30 us
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp

* SUPPLY, REFERENCE AND CLOCK
* 1.0 V is reached with the 10 us ramp's slope; the second segment rises 4.7 to 10.7 mV/us,
* the slope of a full ramp of 240 to 120 us, so the pump is up well before VDD is in range
Vsupply vsrc VSS pwl(0 0 10u 1.0 40u {vdd})
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50
Vground VSS 0 0

* DUT AND LOAD
* 475 ohm draws exactly 2 mA at 0.95 V; it stands for the VCO, so it is an ideal bench resistor
Xtop VDD VSS VOUT VOUT VREF CLK READY ldo_top
Rload VOUT VSS 475
XCload VOUT VSS cap_cmim w=365u l=365u
Cready READY VSS 20f

.options method=gear
.control
set num_threads=1
* the logic's XSPICE devices cut trtol to 1 unless xtrtol is set, which doubles the run time
set xtrtol=7
save v(VOUT) v(READY) v(VDD) i(Vsupply) v(xtop.xcore.vg) v(xtop.xcore.vaux) v(xtop.RAIL_OK) v(xtop.VDD_OK) v(xtop.CMP_EN) v(xtop.CMP_STROBE) v(xtop.CMP_OUT) v(xtop.T0) v(xtop.T1) v(xtop.T2) v(xtop.T3) v(xtop.T4)
* a 2 ns step limit: at 5 ns the run at slow stopped at 17.1 us (VDD 1.03 V, the pump running)
* with ngspice's timestep too small in the pump's isolated-well junction
tran 5n 56u 0 2n uic

let vgs = v(xtop.xcore.vg) - v(VOUT)
let headroom = v(xtop.xcore.vaux) - v(xtop.xcore.vg)
meas tran vdd_v avg v(VDD) from=50u to=56u
let half = 0.5 * vdd_v
let verr = abs(v(VOUT) - 0.95)

* trimmed output and load
meas tran vout_v avg v(VOUT) from=54u to=56u
meas tran iload_a avg v(VOUT) from=54u to=56u
let iload_ma = iload_a / 475 * 1000

* quiescent current, load excluded
meas tran isupply_a avg i(Vsupply) from=50u to=56u
let iq_ua = (-isupply_a - iload_a / 475) * 1e6

* error before trim, from the 1 us before the search starts
meas tran t_search when v(xtop.CMP_EN)=half rise=1
let t_pre = t_search - 1u
meas tran vout_pre avg v(VOUT) from=$&t_pre to=$&t_search
let pretrim_err_mv = (vout_pre - 0.95) * 1000

* time to regulated and trimmed, from the end of the second segment
meas tran t_ready when v(READY)=half rise=1
meas tran t_band when verr=0.01 cross=last
let t_done = t_ready
if t_band > t_ready
  let t_done = t_band
end
let t_trimmed_us = (t_done - 40u) * 1e6

* pass gate-source voltage and driver headroom
meas tran vgs_max_v max vgs from=0 to=56u
meas tran t_rail when v(xtop.RAIL_OK)=half rise=1
meas tran headroom_min_v min headroom from=$&t_rail to=56u
meas tran vaux_v avg v(xtop.xcore.vaux) from=54u to=56u

* SAR decisions, comparator output after each strobe
let k = 1
while k <= 5
  meas tran t_strobe when v(xtop.CMP_STROBE)=half fall=$&k
  meas tran decision find v(xtop.CMP_OUT) at=$&t_strobe
  let decision_bit = decision / vdd_v
  echo "sar_decision_$&k = $&decision_bit"
  let k = k + 1
end
meas tran code_t0 find v(xtop.T0) at=55u
meas tran code_t1 find v(xtop.T1) at=55u
meas tran code_t2 find v(xtop.T2) at=55u
meas tran code_t3 find v(xtop.T3) at=55u
meas tran code_t4 find v(xtop.T4) at=55u
let code = (code_t0 + 2 * code_t1 + 4 * code_t2 + 8 * code_t3 + 16 * code_t4) / vdd_v

echo "vout_v = $&vout_v"
echo "pretrim_err_mv = $&pretrim_err_mv"
echo "t_trimmed_us = $&t_trimmed_us"
echo "vgs_max_v = $&vgs_max_v"
echo "iq_ua = $&iq_ua"
echo "iload_ma = $&iload_ma"
meas tran ready_end find v(READY) at=55u
let ready_v = ready_end / vdd_v
echo "ready = $&ready_v"
meas tran vdd_search find v(VDD) at=$&t_search
echo "vdd_at_search_v = $&vdd_search"
meas tran t_vdd_ok when v(xtop.VDD_OK)=half rise=1 from=7u
meas tran vdd_trip find v(VDD) at=$&t_vdd_ok
echo "vdd_at_vdd_ok_v = $&vdd_trip"
echo "vaux_v = $&vaux_v"
echo "headroom_min_v = $&headroom_min_v"
echo "trim_code = $&code"
.endc
.end
