LDO core at code 16 with the clock stopped at 4 us and restored at 30 us
.include $ROOT/ip/ldo_core.sp

* SUPPLY AND REFERENCE
Vsupply vsrc VSS {vdd}
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vground VSS 0 0

* CLOCK
* 40 cycles, the last falling edge at 3.95 us, then the clock again from 30 us. Only
* one of the two sources is away from 0 V at any time.
.param t_return = 30u
Vclock_first clks clkm pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n 40)
Vclock_return clkm VSS pulse(0 {vdd} {t_return} 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50

* DUT AND LOADS
* code 16 tied at the pins, comparator off, VSENSE on VOUT
Xcore VDD VSS VOUT VOUT VREF CLK VSS VSS VSS VSS VDD VSS VSS CMP_OUT RAIL_OK VDD_OK POR_N ldo_core
Rload VOUT VSS {0.95 / iload}
XCload VOUT VSS cap_cmim w=365u l=365u

* the kit buffers that take the core's logic outputs in ldo_top
Xbuf_clk  clk_buf     CLK     VDD VSS sg13g2_buf_2
Xbuf_por  por_n_buf   POR_N   VDD VSS sg13g2_buf_1
Xbuf_rail rail_ok_buf RAIL_OK VDD VSS sg13g2_buf_1
Xbuf_vdd  vdd_ok_buf  VDD_OK  VDD VSS sg13g2_buf_1
Xbuf_cmp  cmp_out_buf CMP_OUT VDD VSS sg13g2_buf_1
Cw_rail_ok RAIL_OK VSS 17f
Cw_clk CLK VSS 12f

* START NEAR THE PUMPED POINT
* the operating point is solved with VAUX held here, so the loop starts closed at code 16
.ic v(xcore.vaux)=2.2

.options itl4=100 rshunt=1e12
.control
set num_threads=1
save v(VOUT) v(VDD) v(CLK) v(RAIL_OK) v(xcore.vaux) v(xcore.vg)
tran 5n 45u 0 5n

meas tran vdd_v avg v(VDD) from=3u to=4u
let half = 0.5 * vdd_v
meas tran t_clock_last when v(CLK)=$&half fall=last from=0 to=29u
meas tran t_return when v(CLK)=$&half rise=1 from=29u

* BEFORE THE LOSS
meas tran vout_before_v avg v(VOUT) from=3u to=$&t_clock_last
meas tran vaux_before_v avg v(xcore.vaux) from=3u to=$&t_clock_last

* LOSS
meas tran t_rail_fall when v(RAIL_OK)=$&half fall=1 from=$&t_clock_last
let rail_fall_us = (t_rail_fall - t_clock_last) * 1e6
meas tran vout_loss_min_v min v(VOUT) from=$&t_clock_last to=$&t_return
meas tran vout_loss_max_v max v(VOUT) from=$&t_clock_last to=$&t_return
meas tran vout_held_v find v(VOUT) at=$&t_return
meas tran vg_held_v find v(xcore.vg) at=$&t_return
meas tran vaux_at_rail_fall_v find v(xcore.vaux) at=$&t_rail_fall
meas tran vaux_held_v find v(xcore.vaux) at=$&t_return

* RETURN
meas tran t_rail_rise when v(RAIL_OK)=$&half rise=1 from=$&t_return
let rail_return_us = (t_rail_rise - t_return) * 1e6
meas tran vout_return_min_v min v(VOUT) from=$&t_return to=45u
meas tran vout_return_max_v max v(VOUT) from=$&t_return to=45u
meas tran vout_end_v avg v(VOUT) from=44u to=45u
let vout_error = abs(v(VOUT) - vout_end_v)
meas tran t_settled when vout_error=0.01 fall=last from=$&t_return
let settle_us = (t_settled - t_return) * 1e6

echo "vout_before_v = $&vout_before_v"
echo "vaux_before_v = $&vaux_before_v"
echo "rail_fall_us = $&rail_fall_us"
echo "vaux_at_rail_fall_v = $&vaux_at_rail_fall_v"
echo "vout_loss_min_v = $&vout_loss_min_v"
echo "vout_loss_max_v = $&vout_loss_max_v"
echo "vout_held_v = $&vout_held_v"
echo "vg_held_v = $&vg_held_v"
echo "vaux_held_v = $&vaux_held_v"
echo "rail_return_us = $&rail_return_us"
echo "vout_return_min_v = $&vout_return_min_v"
echo "vout_return_max_v = $&vout_return_max_v"
echo "vout_end_v = $&vout_end_v"
echo "settle_us = $&settle_us"
.endc
.end
