LDO power-up and trim, 10 us supply ramp, run until 1.5 us after READY
.include $ROOT/ip/ldo_core.sp
.include $ROOT/ip/ldo_top.sp
.csparam vdd_corner={vdd}

* SUPPLY RAMP
Vsupply vsrc VSS pwl(0 0 10u {vdd})

.include $ROOT/bench/power_up.inc
.control
set num_threads=1
* The logic's XSPICE devices cut trtol to 1 unless xtrtol is set. 14 gives the figures of 7
* in a quarter less time.
set xtrtol=14

* RUN AND WINDOWS
* CMP_EN falling at READY kicks VOUT up by about 3 mV for 1 us, so the final window
* is the half microsecond after that.
* t_stop_max leaves room for READY 25 us after the ramp, the 1.5 us after it and the clock loss.
let t_ramp_end = 10u
let t_loss = 5u
let t_stop_max = 36.7u + t_loss
let t_after_ready = 1.5u
let t_window = 0.5u
* A 2 ns step carries every corner through the clock edges where a 5 ns step stopped on the
* pump's isolbox junction (doc/failures.md).
let t_step = 2n
save v(CLK)
.include $ROOT/bench/startup_measure.inc
set power_up_plot = $curplot

* WAVEFORM FOR THE DATASHEET
* linearize fills zeros from the run's end to t_stop_max, so the end goes beside the waveform
echo "t_end_s = $&t_end" > startup_wave_end.txt
linearize v(VDD) v(xtop.xcore.vaux) v(VOUT) v(READY)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.dat v(VDD) v(xtop.xcore.vaux) v(VOUT) v(READY)

* CLOCK LOSS
.include $ROOT/bench/clock_loss.inc
.endc
.end
