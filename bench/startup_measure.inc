* POWER-UP RUN AND ITS FIGURES
* The deck sets t_ramp_end, t_stop_max, t_after_ready, t_window and t_step, and
* gives the corner supply as .csparam vdd_corner.

save v(VOUT) v(READY) v(VDD) i(Vsupply) v(xtop.xcore.vg) v(xtop.xcore.vaux) v(xtop.RAIL_OK) v(xtop.VDD_OK)
+ v(xtop.CMP_EN) v(xtop.CMP_STROBE) v(xtop.CMP_OUT) v(xtop.T0) v(xtop.T1) v(xtop.T2) v(xtop.T3) v(xtop.T4)

* RUN TO READY
* The run pauses when READY rises and goes on for t_after_ready. A READY that has not
* risen by t_stop_max, or too late to leave a whole final window after it, leaves every
* figure unprinted, so the rows that read them fail as not measured.
let ready_level = 0.5 * vdd_corner
stop when v(READY) > $&ready_level
tran $&t_step $&t_stop_max 0 $&t_step uic
let t_paused = time[length(time) - 1]
let ready_found = v(READY)[length(time) - 1] gt ready_level
if ready_found
  let t_resume_end = t_paused + t_after_ready
  delete all
  stop when time > $&t_resume_end
  resume
end
let t_end = time[length(time) - 1]
let t_window_start = t_end - t_window
meas tran vdd_v avg v(VDD) from=$&t_window_start to=$&t_end
let half = 0.5 * vdd_v
let ready_in_time = 0
if ready_found
  meas tran t_ready when v(READY)=$&half rise=1
  let ready_in_time = t_ready lt t_window_start
end

if ready_in_time
* FINAL WINDOW
  meas tran vout_v avg v(VOUT) from=$&t_window_start to=$&t_end
  let iload_ma = vout_v / 475 * 1000
  meas tran isupply_a avg i(Vsupply) from=$&t_window_start to=$&t_end
  let iq_ua = (-isupply_a - vout_v / 475) * 1e6
  meas tran vaux_v avg v(xtop.xcore.vaux) from=$&t_window_start to=$&t_end
  meas tran ready_low min v(READY) from=$&t_window_start to=$&t_end
  let ready_fraction = ready_low / vdd_v

* TRIM CODE
  meas tran code_t0 avg v(xtop.T0) from=$&t_window_start to=$&t_end
  meas tran code_t1 avg v(xtop.T1) from=$&t_window_start to=$&t_end
  meas tran code_t2 avg v(xtop.T2) from=$&t_window_start to=$&t_end
  meas tran code_t3 avg v(xtop.T3) from=$&t_window_start to=$&t_end
  meas tran code_t4 avg v(xtop.T4) from=$&t_window_start to=$&t_end
  let trim_code = (code_t0 + 2 * code_t1 + 4 * code_t2 + 8 * code_t3 + 16 * code_t4) / vdd_v

* SEARCH START AND ERROR BEFORE TRIM
* The search that ended in READY is the last one to start. Its first bit is decided
* at code 16, so the error before trim is VOUT over the 1 us before the first strobe.
* After a fast ramp VOUT is still settling when the search starts.
  meas tran t_search when v(xtop.CMP_EN)=$&half rise=last to=$&t_ready
  meas tran t_first_strobe when v(xtop.CMP_STROBE)=$&half rise=1 from=$&t_search
  let t_pretrim = t_first_strobe - 1u
  meas tran vout_pretrim avg v(VOUT) from=$&t_pretrim to=$&t_first_strobe
  let pretrim_err_mv = (vout_pretrim - 0.95) * 1000
  meas tran vdd_at_search_v find v(VDD) at=$&t_search
  meas tran t_vdd_ok when v(xtop.VDD_OK)=$&half rise=last to=$&t_search
  meas tran vdd_at_vdd_ok_v find v(VDD) at=$&t_vdd_ok
  meas tran t_rail when v(xtop.RAIL_OK)=$&half rise=1
  let rail_lead_us = (t_vdd_ok - t_rail) * 1e6

* SEARCH ERROR IN CODES
* A code moves VOUT by 2.05 mV (one segment over the 23.1 kohm under the code-16 tap).
* FB_SENSE sits half a segment under that tap, so the search should end on the code
* nearest 0.95 V, and the count of steps from code 16 is rounded, not truncated.
  let lsb_mv = 2.05
  let code_called = 16 + floor(-pretrim_err_mv / lsb_mv + 0.5)
  let code_error = floor(trim_code + 0.5) - code_called

* SAR DECISIONS
* Comparator output at each strobe's fall, which its SR latch holds for the logic.
  let sar_code = 0
  let k = 1
  while k <= 5
    unlet t_strobe decision
    meas tran t_strobe when v(xtop.CMP_STROBE)=$&half fall=$&k from=$&t_search
    meas tran decision find v(xtop.CMP_OUT) at=$&t_strobe
    let decision_bit = decision / vdd_v
    echo "sar_decision_$&k = $&decision_bit"
    let sar_code = sar_code + (decision_bit lt 0.5) * 2 ^ (5 - k)
    let k = k + 1
  end

* The code at the pins must be the one that the five decisions spell, or the logic
* dropped or reordered a decision.
  let decision_code_error = floor(trim_code + 0.5) - sar_code

* TIME TO REGULATED AND TRIMMED
* VOUT is in its band after the last time it enters 0.95 V +- 10 mV, and only if
* it is still inside at the end.
  let vout_error = abs(v(VOUT) - 0.95)
  meas tran t_band when vout_error=0.01 fall=last
  meas tran vout_error_end max vout_error from=$&t_window_start to=$&t_end
  let t_done = t_ready
  if t_band > t_ready
    let t_done = t_band
  end
  let t_trimmed_us = (t_done - t_ramp_end) * 1e6

* PASS GATE-SOURCE VOLTAGE AND DRIVER HEADROOM
  let vgs = v(xtop.xcore.vg) - v(VOUT)
  let headroom = v(xtop.xcore.vaux) - v(xtop.xcore.vg)
  meas tran vgs_max_v max vgs from=0 to=$&t_end
  meas tran vout_peak_v max v(VOUT) from=0 to=$&t_end
  meas tran headroom_min_v min headroom from=$&t_rail to=$&t_end

* FIGURES
  let t_ready_us = t_ready * 1e6
  echo "vout_v = $&vout_v"
  echo "iload_ma = $&iload_ma"
  echo "iq_ua = $&iq_ua"
  echo "pretrim_err_mv = $&pretrim_err_mv"
  if vout_error_end < 0.01
    echo "t_trimmed_us = $&t_trimmed_us"
  else
    echo "VOUT outside 0.95 V +- 10 mV at the end: no t_trimmed_us"
  end
  echo "t_ready_us = $&t_ready_us"
  echo "vgs_max_v = $&vgs_max_v"
  echo "headroom_min_v = $&headroom_min_v"
  echo "vaux_v = $&vaux_v"
  echo "trim_code = $&trim_code"
  echo "sar_code = $&sar_code"
  echo "code_error = $&code_error"
  echo "decision_code_error = $&decision_code_error"
  echo "vout_peak_v = $&vout_peak_v"
  echo "ready = $&ready_fraction"
  echo "vdd_at_search_v = $&vdd_at_search_v"
  echo "vdd_at_vdd_ok_v = $&vdd_at_vdd_ok_v"
  echo "rail_lead_us = $&rail_lead_us"
else
  echo "READY did not rise by $&t_window_start s: no figures"
end
