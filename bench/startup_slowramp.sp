LDO power-up and trim on a slow supply ramp, run until 1.5 us after READY
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp

* SUPPLY RAMP
* The slow segment rises (vdd - 1.0 V) in 30 us, 4.7 to 10.7 mV/us, the slope of a full
* ramp of 240 to 120 us. It passes 1.120 V 4 us after the knee, just under the supply
* detector's 1.124 V rising trip, so RAIL_OK (up 2.1 to 3.2 us after the start) rises
* 3.6 to 3.8 us before VDD_OK and the search runs on that slope. The knee is reached in
* 1 us, because bias, reset and pump start-up are judged in the startup and trim benches.
.param slope={(vdd - 1.0) / 30u}
.param t_knee=1u
.param t_lead=4u
.param v_knee={1.12 - slope * t_lead}
.param t_top={t_knee + (vdd - v_knee) / slope}
.csparam vdd_corner={vdd}
.csparam t_trip={t_knee + t_lead}
Vsupply vsrc VSS pwl(0 0 {t_knee} {v_knee} {t_top} {vdd})

.include $ROOT/bench/power_up.inc
.control
set num_threads=1
* The logic's XSPICE devices cut trtol to 1 unless xtrtol is set. 14 gives the figures of 7
* in a quarter less time.
set xtrtol=14

* RUN AND WINDOWS
* CMP_EN falling at READY kicks VOUT up by about 3 mV for 1 us, so the final window
* is the half microsecond after that.
* t_trimmed_us counts from the time the slope passes 1.120 V.
let t_ramp_end = t_trip
let t_stop_max = t_trip + 26.5u
let t_after_ready = 1.5u
let t_window = 0.5u
* A 2 ns step carries every corner through the clock edges where a 5 ns step stopped on the
* pump's isolbox junction (doc/failures.md).
let t_step = 2n
.include $ROOT/bench/startup_measure.inc
.endc
.end
