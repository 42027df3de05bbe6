Clock-loss measurement on known waveforms

.param vdd=1.2 t_ready=23u t_ready_fall=27u vout_low=0.7
.csparam vdd_corner={vdd}

* STAND-IN FOR LDO_TOP
* READY rises at t_ready and falls at t_ready_fall, both with 10 ns edges. VOUT sits at 0.95 V,
* rises to 0.98 V at 25 us, falls to vout_low at 27.1 us and stays there.
.subckt ldo_core VSS
Vvg   vg_src   VSS 1.4
Rvg   vg_src   vg 1
Vvaux vaux_src VSS 2.2
Rvaux vaux_src vaux 1
.ends

.subckt ldo_top VDD VSS VOUT VSENSE VREF CLK READY
Xcore VSS ldo_core
Bdraw VDD VSS I = V(VOUT, VSS) / 475 + 150u
Vvout vout_src VSS pwl(0 0 10u 0.95 25u 0.95 25.1u 0.98 27u 0.98 27.1u {vout_low})
Rvout vout_src VOUT 1m
Vready ready_src VSS pwl(0 0 {t_ready} 0 {t_ready + 10n} {vdd} {t_ready_fall} {vdd} {t_ready_fall + 10n} 0)
Rready ready_src READY 1
Vrail rail_src VSS pwl(0 0 9.5u 0 9.51u {vdd})
Rrail rail_src RAIL_OK 1
Vvdd_ok vdd_ok_src VSS pwl(0 0 9.3u 0 9.31u {vdd})
Rvdd_ok vdd_ok_src VDD_OK 1
Vcmp_en cmp_en_src VSS pwl(0 0 13u 0 13.01u {vdd} 23u {vdd} 23.01u 0)
Rcmp_en cmp_en_src CMP_EN 1
Vstrobe strobe_src VSS pwl(0 0 14.8u 0 14.81u {vdd} 14.9u {vdd} 14.91u 0
+ 16.8u 0 16.81u {vdd} 16.9u {vdd} 16.91u 0 18.8u 0 18.81u {vdd} 18.9u {vdd} 18.91u 0
+ 20.8u 0 20.81u {vdd} 20.9u {vdd} 20.91u 0 22.8u 0 22.81u {vdd} 22.9u {vdd} 22.91u 0)
Rstrobe strobe_src CMP_STROBE 1
Vcmp_out cmp_out_src VSS 0
Rcmp_out cmp_out_src CMP_OUT 1
Vt0 t0_src VSS 0
Rt0 t0_src T0 1
Vt1 t1_src VSS 0
Rt1 t1_src T1 1
Vt2 t2_src VSS 0
Rt2 t2_src T2 1
Vt3 t3_src VSS 0
Rt3 t3_src T3 1
Vt4 t4_src VSS {vdd}
Rt4 t4_src T4 1
Cclk CLK VSS 10f
.ends

* SUPPLY, CLOCK AND LOAD
Vsupply vsrc VSS pwl(0 0 10u {vdd})
Rsupply vsrc VDD 1
Vground VSS 0 0
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50
Xtop VDD VSS VOUT VOUT VREF CLK READY ldo_top
Rload VOUT VSS 475
Rref VREF VSS 1meg

.control
set num_threads=1
let t_ramp_end = 10u
let t_loss = 5u
let t_stop_max = 30u + t_loss
let t_after_ready = 1.5u
let t_window = 0.5u
let t_step = 5n
save v(CLK)
.include $ROOT/bench/startup_measure.inc
set power_up_plot = $curplot
linearize v(VOUT) v(READY)
.include $ROOT/bench/clock_loss.inc
.endc
.end
