* CLOCK LOSS AFTER POWER-UP
* The deck has run to its pause after READY and sets t_loss and power_up_plot. The bench
* clock (Vclock, 100 ns period, low from 50.2 ns into each period) is stopped in a low
* phase, so the source does not jump, and the run goes on for t_loss after its last edge.

setplot $power_up_plot
let loss_ready = 0
if ready_in_time
  let loss_ready = v(READY)[length(time) - 1] gt half
end

if loss_ready
* STOP THE CLOCK
  let t_now = time[length(time) - 1]
  let t_cut = floor(t_now / 100n) * 100n + 170n
  delete all
  stop when time > $&t_cut
  resume
  alter @vclock[pulse] = [ 0 0 0 0.2n 0.2n 49.8n 100n ]
  let t_paused_low = time[length(time) - 1]
  meas tran t_clock_last when v(CLK)=$&half fall=last to=$&t_paused_low
  let t_loss_end = t_clock_last + t_loss
  delete all
  stop when time > $&t_loss_end
  resume
  let t_run_end = time[length(time) - 1]

* CHECKS
* The clock must stay low over the loss and READY must be low at its end, or no figure is given.
  let t_quiet = t_clock_last + 5n
  meas tran clock_loss_max max v(CLK) from=$&t_quiet to=$&t_run_end
  let clock_quiet = clock_loss_max lt 0.1 * vdd_v
  let ready_fell = v(READY)[length(time) - 1] lt half
  let loss_complete = t_run_end ge t_loss_end

  if clock_quiet and ready_fell and loss_complete
* FIGURES
    meas tran t_ready_fall when v(READY)=$&half fall=1 from=$&t_clock_last
    let ready_after_clock_us = (t_ready_fall - t_clock_last) * 1e6
    meas tran vout_loss_min_v min v(VOUT) from=$&t_clock_last to=$&t_run_end
    meas tran vout_loss_max_v max v(VOUT) from=$&t_clock_last to=$&t_run_end
    let t_last_us = t_run_end - 1u
    meas tran vout_last_us_min min v(VOUT) from=$&t_last_us to=$&t_run_end
    meas tran vout_last_us_max max v(VOUT) from=$&t_last_us to=$&t_run_end
    let vout_loss_drift_mv = (vout_last_us_max - vout_last_us_min) * 1000
    echo "ready_after_clock_us = $&ready_after_clock_us"
    echo "vout_loss_min_v = $&vout_loss_min_v"
    echo "vout_loss_max_v = $&vout_loss_max_v"
    echo "vout_loss_drift_mv = $&vout_loss_drift_mv"
  else
    echo "clock loss: the clock did not stop, READY stayed high or the run ended early: no figures"
  end
else
  echo "clock loss: READY was not high after power-up: no figures"
end
