LDO core at code 16 with the pump running: 0.5 to 2 mA load step in 1 ns
.include $ROOT/ip/ldo_core.sp

* SUPPLY, REFERENCE AND CLOCK
Vsupply vsrc VSS {vdd}
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vground VSS 0 0
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50

* DUT AND LOAD
* code 16 tied at the pins, comparator off; the VCO is modelled by a current step
Xcore VDD VSS VOUT VOUT VREF CLK VSS VSS VSS VSS VDD VSS VSS cmp_out rail_ok vdd_ok por_n ldo_core
Iload VOUT VSS pwl(0 0.5m 4u 0.5m 4.001u 2m 7u 2m 7.001u 0.5m)
XCload VOUT VSS cap_cmim w=365u l=365u

* START NEAR THE PUMPED POINT
.ic v(xcore.vaux)=2.2

.control
set num_threads=1
save v(VOUT) v(xcore.vg) v(xcore.vaux) @iload[current]
tran 1n 10u 0 2n

meas tran vout_before avg v(VOUT) from=3u to=4u
meas tran vout_low min v(VOUT) from=4u to=7u
meas tran vout_after avg v(VOUT) from=6.5u to=7u
meas tran vout_high max v(VOUT) from=7u to=10u
meas tran vg_before avg v(xcore.vg) from=3u to=4u
meas tran vg_low min v(xcore.vg) from=4u to=4.1u
let undershoot_mv = (vout_before - vout_low) * 1000
let overshoot_mv = (vout_high - vout_after) * 1000
let regulation_mv = (vout_before - vout_after) * 1000
let gate_sag_mv = (vg_before - vg_low) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_regulation_mv = $&regulation_mv"
echo "gate_sag_mv = $&gate_sag_mv"

* WAVEFORM FOR THE DATASHEET
linearize v(VOUT) @iload[current]
set wr_singlescale
set wr_vecnames
wrdata loadstep_wave.dat v(VOUT) @iload[current]
.endc
.end
