LDO power-up at the slow corner with a supply dip to 1.05 V in the MSB's settling
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp

* SUPPLY, REFERENCE AND CLOCK
* The dip starts 0.5 us after CMP_EN rises at slow (13.90 us) and lasts 1 us, inside
* the MSB's settling. It stays above the POR's reset at slow (0.79 V), so the logic is
* not reset, and VDD_OK's 13 low clocks make the MSB be tried again. A dip under the
* reset's trip would restart the logic from its reset instead.
.param t_dip = 14.4u
.param dip_v = 1.05
Vsupply vsrc VSS pwl(0 0 10u {vdd} {t_dip} {vdd} {t_dip + 0.1u} {dip_v} {t_dip + 1.1u} {dip_v} {t_dip + 1.2u} {vdd})
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50
Vground VSS 0 0

* DUT AND LOAD, as in bench/startup.sp
Xtop VDD VSS VOUT VOUT VREF CLK READY ldo_top
Rload VOUT VSS 475
XCload VOUT VSS cap_cmim w=365u l=365u
Cready READY VSS 20f

.options method=gear
.control
set num_threads=1
set xtrtol=7
save v(VOUT) v(VDD) v(READY) v(xtop.VDD_OK) v(xtop.RAIL_OK) v(xtop.CMP_EN) v(xtop.CMP_STROBE) v(xtop.CMP_OUT) v(xtop.T0) v(xtop.T1) v(xtop.T2) v(xtop.T3) v(xtop.T4)
tran 5n 36u 0 5n uic

meas tran vdd_v avg v(VDD) from=35u to=36u
let half = 0.5 * vdd_v
meas tran t_search when v(xtop.CMP_EN)=half rise=1
meas tran t_ready when v(READY)=half rise=1

* the supply's least value, VOUT at the first strobe and the comparator's answer
* to it (1: output above target, MSB cleared)
meas tran vdd_min_v min v(VDD) from=$&t_search to=36u
meas tran t_strobe1 when v(xtop.CMP_STROBE)=half rise=1
meas tran vout_strobe1_v find v(VOUT) at=$&t_strobe1
meas tran t_latched1 when v(xtop.CMP_STROBE)=half fall=1
meas tran cmp_strobe1 find v(xtop.CMP_OUT) at=$&t_latched1
let cmp1 = cmp_strobe1 / vdd_v + 0.5
let cmp1 = floor(cmp1)

* vdd_ok low over the dip, in clocks (16 start the search again), and rail_ok's least
* level over it, as a fraction of the supply
meas tran t_ok_fall when v(xtop.VDD_OK)=half fall=1 from=$&t_search
meas tran t_ok_rise when v(xtop.VDD_OK)=half rise=1 from=$&t_ok_fall
let ok_low_clocks = (t_ok_rise - t_ok_fall) / 100n
let t_dip_end = t_ok_rise + 1u
meas tran rail_ok_min min v(xtop.RAIL_OK) from=$&t_search to=$&t_dip_end
let rail_ok_min = rail_ok_min / vdd_v

* MSB clocks: from CMP_EN's rise to the next trial (T3 up), 20 a try
meas tran t_bit3 when v(xtop.T3)=half rise=1
let msb_clocks = floor((t_bit3 - t_search) / 100n + 0.5)

* strobes over the search: 5 without a repeat
let s = v(xtop.CMP_STROBE) gt half
let n = length(s)
let s1 = s[1,n-1]
let s0 = s[0,n-2]
let rising = s1 gt s0
let strobes = floor(mean(rising) * (n - 1) + 0.5)

* trimmed output in the half microsecond from 1.5 us after READY, as in startup
let t_from = t_ready + 1.5u
let t_to = t_ready + 2u
meas tran vout_v avg v(VOUT) from=$&t_from to=$&t_to
meas tran code_t0 find v(xtop.T0) at=36u
meas tran code_t1 find v(xtop.T1) at=36u
meas tran code_t2 find v(xtop.T2) at=36u
meas tran code_t3 find v(xtop.T3) at=36u
meas tran code_t4 find v(xtop.T4) at=36u
let code = (code_t0 + 2 * code_t1 + 4 * code_t2 + 8 * code_t3 + 16 * code_t4) / vdd_v
let trim_code = floor(code + 0.5)
meas tran ready_end find v(READY) at=36u
let ready = floor(ready_end / vdd_v + 0.5)
let t_search_us = t_search * 1e6

echo "t_search_us = $&t_search_us"
echo "vdd_min_v = $&vdd_min_v"
echo "vout_strobe1_v = $&vout_strobe1_v"
echo "cmp_strobe1 = $&cmp1"
echo "vdd_ok_low_clocks = $&ok_low_clocks"
echo "rail_ok_min = $&rail_ok_min"
echo "msb_clocks = $&msb_clocks"
echo "strobes = $&strobes"
echo "vout_v = $&vout_v"
echo "trim_code = $&trim_code"
echo "ready = $&ready"
.endc
.end
