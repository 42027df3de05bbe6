Trim logic co-simulation through ldo_top with a stand-in core

.param vdd=1.2 target_code=22 t_rail_drop=23.45u
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/tests/cases/ldo_core_standin.sp
.include $ROOT/ip/ldo_top.sp

* SUPPLY, REFERENCE AND CLOCK
Vdd   vdd_src 0 pwl(0 0 10u {vdd})
Rdd   vdd_src vdd_l 1
Ldd   vdd_l   vdd   1n
Vref  vref_src 0 0.4
Rref  vref_src vref 1k
Vclk  clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclk  clk_src clk 50

* DEVICE UNDER TEST
Xtop  vdd 0 vout vout vref clk ready ldo_top
Cload ready 0 20f

.control
set num_threads=1
* Any XSPICE device makes ngspice lower trtol to 1, which doubles the run time.
* The default of 7 moves the event times here by less than 0.1 ns.
set xtrtol=7
save v(vdd) v(ready) v(xtop.clk_buf) v(xtop.por_n) v(xtop.rail_ok) v(xtop.cmp_en) v(xtop.cmp_strobe)
+ v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t3_a) v(xtop.t4_a) v(xtop.ready_a)
tran 10n 23.5u

* EVENT TIMES
meas tran t_por when v(xtop.por_n)=0.6 rise=1
meas tran t_rail when v(xtop.rail_ok)=0.6 rise=1
meas tran t_clock_last when v(xtop.clk_buf)=0.6 rise=last
meas tran t_en_rise when v(xtop.cmp_en)=0.6 rise=1
meas tran t_en_fall when v(xtop.cmp_en)=0.6 fall=1
meas tran t_en_rise_last when v(xtop.cmp_en)=0.6 rise=last
meas tran t_strobe_rise1 when v(xtop.cmp_strobe)=0.6 rise=1
meas tran t_strobe_rise2 when v(xtop.cmp_strobe)=0.6 rise=2
meas tran t_strobe_rise3 when v(xtop.cmp_strobe)=0.6 rise=3
meas tran t_strobe_rise4 when v(xtop.cmp_strobe)=0.6 rise=4
meas tran t_strobe_rise5 when v(xtop.cmp_strobe)=0.6 rise=5
meas tran t_strobe_fall1 when v(xtop.cmp_strobe)=0.6 fall=1
meas tran t_strobe_fall2 when v(xtop.cmp_strobe)=0.6 fall=2
meas tran t_strobe_fall3 when v(xtop.cmp_strobe)=0.6 fall=3
meas tran t_strobe_fall4 when v(xtop.cmp_strobe)=0.6 fall=4
meas tran t_strobe_fall5 when v(xtop.cmp_strobe)=0.6 fall=5
meas tran t_strobe_rise_last when v(xtop.cmp_strobe)=0.6 rise=last
meas tran t_ready when v(ready)=0.6 rise=1

* LEVELS DURING THE RAMP, BEFORE POR_N RISES
* Code 16 in reset. The bridges start from 0 and take the logic's first output
* after the d_cosim delay and one edge, and T4 then follows VDD through its buffer.
meas tran t3_bridge_start find v(xtop.t3_a) at=1n
meas tran t4_bridge_start find v(xtop.t4_a) at=1n
meas tran t0_reset_max max v(xtop.t0) from=0 to=7u
meas tran t1_reset_max max v(xtop.t1) from=0 to=7u
meas tran t2_reset_max max v(xtop.t2) from=0 to=7u
meas tran t3_reset_max max v(xtop.t3) from=0 to=7u
let t4_below_vdd = v(vdd) - v(xtop.t4)
meas tran t4_reset_drop max t4_below_vdd from=4u to=7u
meas tran en_reset_max max v(xtop.cmp_en) from=0 to=7u
meas tran strobe_reset_max max v(xtop.cmp_strobe) from=0 to=7u
meas tran ready_reset_max max v(ready) from=0 to=7u

* LEVELS AT THE END
meas tran t0_end find v(xtop.t0) at=23.4u
meas tran t1_end find v(xtop.t1) at=23.4u
meas tran t2_end find v(xtop.t2) at=23.4u
meas tran t3_end find v(xtop.t3) at=23.4u
meas tran t4_end find v(xtop.t4) at=23.4u
meas tran ready_end find v(ready) at=23.4u
meas tran vdd_end find v(vdd) at=23.4u

* RAIL_OK FALLING AFTER READY
* The pin follows RAIL_OK through the READY gate while the logic's own READY stays high.
meas tran t_rail_fall when v(xtop.rail_ok)=0.6 fall=1 from=23.4u
meas tran t_ready_fall when v(ready)=0.6 fall=1 from=23.4u
meas tran ready_logic_last find v(xtop.ready_a) at=23.5u
meas tran ready_last find v(ready) at=23.5u

echo RESULTS
print t_por t_rail t_clock_last t_en_rise t_en_fall t_en_rise_last
print t_strobe_rise1 t_strobe_rise2 t_strobe_rise3 t_strobe_rise4 t_strobe_rise5
print t_strobe_fall1 t_strobe_fall2 t_strobe_fall3 t_strobe_fall4 t_strobe_fall5
print t_strobe_rise_last t_ready t3_bridge_start t4_bridge_start
print t0_reset_max t1_reset_max t2_reset_max t3_reset_max t4_reset_drop
print en_reset_max strobe_reset_max ready_reset_max
print t0_end t1_end t2_end t3_end t4_end ready_end vdd_end
print t_rail_fall t_ready_fall ready_logic_last ready_last
.endc
.end
