LDO power-up and trim on a slow supply ramp, run until 1.5 us after READY
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp

* SUPPLY, REFERENCE AND CLOCK
* The slow segment rises (vdd - 1.0 V) in 30 us, 4.7 to 10.7 mV/us, the slope of a full
* ramp of 240 to 120 us. It starts 8 us below the supply detector's 1.120 V trip, so
* RAIL_OK is up well before VDD_OK and the search runs on that slope. The knee is
* reached in 1 us, because bias, reset and pump start-up are judged in the startup
* and trim benches.
.param slope={(vdd - 1.0) / 30u}
.param t_knee=1u
.param t_lead=8u
.param v_knee={1.12 - slope * t_lead}
.param t_top={t_knee + (vdd - v_knee) / slope}
.csparam vdd_corner={vdd}
.csparam t_trip={t_knee + t_lead}
Vsupply vsrc VSS pwl(0 0 {t_knee} {v_knee} {t_top} {vdd})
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

* More Newton iterations a step (itl4) and 1 Tohm from each node to ground (rshunt)
* make the timestep failures that ngspice lays on the pump's isolated-well junction
* rarer. Neither moves a figure by more than a few microvolts.
.options itl4=100 rshunt=1e12
.control
set num_threads=1
* the logic's XSPICE devices cut trtol to 1 unless xtrtol is set, which doubles the run time
set xtrtol=7

* RUN AND WINDOWS
* CMP_EN falling at READY kicks VOUT up by about 3 mV for 1 us, so the final window
* is the half microsecond after that.
* t_trimmed_us counts from the time the slope passes 1.120 V.
let t_ramp_end = t_trip
let t_stop_max = t_trip + 26.5u
let t_after_ready = 1.5u
let t_window = 0.5u
let t_step = 5n
.include $ROOT/bench/startup_measure.inc
.endc
.end
