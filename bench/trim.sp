LDO trim under mismatch: power-up on a 1 us supply ramp, run until 1.5 us after READY
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp
.csparam vdd_corner={vdd}

* SUPPLY, REFERENCE AND CLOCK
* The ramp is 1 us here against 10 us in the startup bench, and the run ends 1.5 us
* after READY. The search still waits for RAIL_OK, VDD_OK and 32 settling clocks at
* code 16. At slow, VOUT reaches its target only about 2 us after RAIL_OK on this ramp,
* so it is still settling when the search starts, and the first decision comes about
* 1 us after it has settled.
Vsupply vsrc VSS pwl(0 0 1u {vdd})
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
let t_ramp_end = 1u
let t_stop_max = 27.5u
let t_after_ready = 1.5u
let t_window = 0.5u
let t_step = 5n
.include $ROOT/bench/startup_measure.inc
.endc
.end
