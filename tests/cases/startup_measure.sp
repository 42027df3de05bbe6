Start-up measurement on known waveforms

.param vdd=1.2 iq=150u t_ready=23u t_band=23.4u
.csparam vdd_corner={vdd}

* STAND-IN FOR LDO_TOP
* Every net that the measurement reads is a PWL source behind 1 ohm, and the supply
* current is the load's share of VOUT plus iq.
.subckt ldo_core VSS
Vvg   vg_src   VSS pwl(0 0 8u 0.93 8.2u 0.6 12u 1.45 36u 1.45)
Rvg   vg_src   vg 1
Vvaux vaux_src VSS pwl(0 0 5u 0.65 9u 1.9 13u 2.0 15u 1.76 17u 2.2 36u 2.2)
Rvaux vaux_src vaux 1
.ends

.subckt ldo_top VDD VSS VOUT VSENSE VREF CLK READY
Xcore VSS ldo_core
Bdraw VDD VSS I = V(VOUT, VSS) / 475 + {iq}

* VOUT: 0.925 V, 0.9375 V from 13.5 us to the first strobe at 14.81 us, 0.97 V after it,
* and 0.952 V after a ramp that passes 0.96 V at t_band
Vvout vout_src VSS pwl(0 0 8u 0.10 10u 0.925 13.5u 0.925 13.501u 0.9375 14.9u 0.9375 14.901u 0.97
+ {t_band - 100n} 0.97 {t_band + 80n} 0.952 36u 0.952)
Rvout vout_src VOUT 1m
Vready ready_src VSS pwl(0 0 {t_ready} 0 {t_ready + 10n} {vdd})
Rready ready_src READY 1

* RAIL_OK at 9.5 us, VDD_OK at 9.3 us with a dip from 9.6 to 9.8 us
Vrail rail_src VSS pwl(0 0 9.5u 0 9.51u {vdd})
Rrail rail_src RAIL_OK 1
Vvdd_ok vdd_ok_src VSS pwl(0 0 9.3u 0 9.31u {vdd} 9.6u {vdd} 9.61u 0 9.8u 0 9.81u {vdd})
Rvdd_ok vdd_ok_src VDD_OK 1

* SEARCH: an aborted start at 11 us, then the search from 13 to 23 us
Vcmp_en cmp_en_src VSS pwl(0 0 11u 0 11.01u {vdd} 11.5u {vdd} 11.51u 0 13u 0 13.01u {vdd} 23u {vdd} 23.01u 0)
Rcmp_en cmp_en_src CMP_EN 1
Vstrobe strobe_src VSS pwl(0 0 11.2u 0 11.21u {vdd} 11.3u {vdd} 11.31u 0
+ 14.8u 0 14.81u {vdd} 14.9u {vdd} 14.91u 0 16.8u 0 16.81u {vdd} 16.9u {vdd} 16.91u 0
+ 18.8u 0 18.81u {vdd} 18.9u {vdd} 18.91u 0 20.8u 0 20.81u {vdd} 20.9u {vdd} 20.91u 0
+ 22.8u 0 22.81u {vdd} 22.9u {vdd} 22.91u 0)
Rstrobe strobe_src CMP_STROBE 1

* decisions 1, 0, 0, 1, 0 leave code 13, and the aborted start saw a 1
Vcmp_out cmp_out_src VSS pwl(0 0 11u 0 11.01u {vdd} 14u {vdd} 16u {vdd} 16.01u 0 19u 0 19.01u {vdd}
+ 21u {vdd} 21.01u 0)
Rcmp_out cmp_out_src CMP_OUT 1

* CODE 13 AFTER THE SEARCH
Vt0 t0_src VSS pwl(0 0 23u 0 23.01u {vdd})
Rt0 t0_src T0 1
Vt1 t1_src VSS 0
Rt1 t1_src T1 1
Vt2 t2_src VSS pwl(0 0 23u 0 23.01u {vdd})
Rt2 t2_src T2 1
Vt3 t3_src VSS pwl(0 0 23u 0 23.01u {vdd})
Rt3 t3_src T3 1
Vt4 t4_src VSS pwl(0 {vdd} 15u {vdd} 15.01u 0)
Rt4 t4_src T4 1
.ends

* SUPPLY AND LOAD
Vsupply vsrc VSS pwl(0 0 10u {vdd})
Rsupply vsrc VDD 1
Vground VSS 0 0
Xtop VDD VSS VOUT VOUT VREF CLK READY ldo_top
Rload VOUT VSS 475
Rref VREF VSS 1meg
Rclock CLK VSS 1meg

.control
set num_threads=1
let t_ramp_end = 10u
let t_stop_max = 30u
let t_after_ready = 1u
let t_window = 0.5u
let t_step = 5n
.include $ROOT/bench/startup_measure.inc
.endc
.end
