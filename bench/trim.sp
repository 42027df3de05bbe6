LDO trim under mismatch: power-up on a 1 us supply ramp, run until 1.5 us after READY
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp
.csparam vdd_corner={vdd}

* SUPPLY RAMP
* The ramp is 1 us here against 10 us in the startup bench, and the run ends 1.5 us
* after READY. The search still waits for RAIL_OK, VDD_OK and 32 settling clocks at
* code 16. At slow, VOUT reaches its target only about 2 us after RAIL_OK on this ramp,
* so it is still settling when the search starts, and the first decision comes about
* 1 us after it has settled.
Vsupply vsrc VSS pwl(0 0 1u {vdd})

.include $ROOT/bench/power_up.inc
.control
set num_threads=1
* The logic's XSPICE devices cut trtol to 1 unless xtrtol is set. 14 gives the figures of 7
* in a quarter less time.
set xtrtol=14

* RUN AND WINDOWS
* CMP_EN falling at READY kicks VOUT up by about 3 mV for 1 us, so the final window
* is the half microsecond after that.
let t_ramp_end = 1u
let t_stop_max = 27.5u
let t_after_ready = 1.5u
let t_window = 0.5u
* A 2 ns step carries every corner through the clock edges where a 5 ns step stopped on the
* pump's isolbox junction (doc/failures.md).
let t_step = 2n
.include $ROOT/bench/startup_measure.inc
.endc
.end
