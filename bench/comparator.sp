* ldo_cmp trip point, hysteresis, decision time and off current

* TIMING AND STIMULUS
* The trip point is found in two passes to save strobes: a coarse ramp up in 0.5 mV steps,
* then a fine ramp up and down in 0.1 mV steps around the coarse result. The fine window
* covers the coarse step, the coarse ramp's lag behind the preamplifier pole and any hysteresis.
.param vref=0.400
.param tper=200n          ; strobe period, high for half of it
.param tfirst=1u          ; first strobe edge
.param tstart={tfirst+100n}
.param span_c=3m tramp_c=2.4u
.param span_f=0.6m tramp_f=2.4u
.param kfine=0 kramp=1 kdec=0 vcenter=0 vtrip=0
.param span={kfine*span_f + (1-kfine)*span_c}
.param tramp={kfine*tramp_f + (1-kfine)*tramp_c}
.param tpeak={tstart+tramp}
.param tend={tpeak+tramp}
.param tenoff={tend+200n}
.param tdec={tfirst+tper+50n}   ; decision pass input steps, 150 ns before the third and fourth strobes
.csparam tper={tper}
.csparam tstart={tstart}
.csparam tramp_c={tramp_c}
.csparam tramp_f={tramp_f}
.csparam tfirst={tfirst}

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd_l 1
Lsup vdd_l vdd 1n
* The rail's decoupling damps the 1 nH, which otherwise rings at several GHz after every
* edge and triples the run time. With 1 nF here some mismatch runs stopped on 'timestep too small'.
Cdec vdd vdd_c 50p
Rdec vdd_c 0 4
Vidd vdd vdd_dut 0

* INPUTS
Vref vref_s 0 {vref}
Rref vref_s inn 1k
Vramp inp_s inp_d PWL(0 {vref+kramp*(vcenter-span)} {tstart} {vref+kramp*(vcenter-span)} {tpeak} {vref+kramp*(vcenter+span)} {tend} {vref+kramp*(vcenter-span)})
Vdec inp_d 0 PWL(0 {kdec*(vtrip-1m)} {tdec} {kdec*(vtrip-1m)} {tdec+10n} {kdec*(vtrip+1m)} {tdec+tper} {kdec*(vtrip+1m)} {tdec+tper+10n} {kdec*(vtrip-1m)})
Rinp inp_s inp 13k

* BIAS
* IB_CMP of the bias block sinks the comparator bias; its other outputs go to VDD through resistors.
Xbias vdd 0 ib_ea ib_sink ib_gd ib_su ib_vd ib_ff ldo_bias
Vib ib ib_sink 0
Rea vdd ib_ea 100k
Rgd vdd ib_gd 100k
Rsu vdd ib_su 300k
Rvd vdd ib_vd 300k
Rff vdd ib_ff 200k

* LOGIC DRIVERS
Ven en_s 0 PULSE(0 {vdd} 100n 0.2n 0.2n {tenoff-100n} 1)
Ren en_s en_a 50
Xben en en_a vdd 0 sg13g2_buf_1
Vstb stb_s 0 PULSE(0 {vdd} {tfirst} 0.2n 0.2n {tper/2-0.2n} {tper})
Rstb stb_s stb_a 50
Xbstb strobe stb_a vdd 0 sg13g2_buf_1

* DUT AND LOAD
Xdut vdd_dut 0 inp inn en strobe out ib ldo_cmp
Xload out_l out vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(strobe) v(vdd) i(vidd) i(vib)

* COARSE PASS
* The input is read 2 ns before each strobe edge, where the last kick has died away.
* Each trip must fall inside its own ramp, after its first strobe, or the measure fails.
let t_stop = tstart + tramp_c + 50n
tran 5n $&t_stop
let vdiff = v(inp) - v(inn)
meas tran vdd_v avg v(vdd) from=0.5u to=0.9u
let vhalf = vdd_v/2
let t_from = tstart + tper
let t_to = tstart + tramp_c
meas tran t_up when v(out)=$&vhalf rise=1 from=$&t_from to=$&t_to
meas tran te_up when v(strobe)=$&vhalf rise=last to=$&t_up
let ta = te_up - 2n
let tb = te_up - tper - 2n
meas tran vu_a find vdiff at=$&ta
meas tran vu_b find vdiff at=$&tb
let vc = (vu_a + vu_b)/2

* FINE PASS
alterparam kfine=1
alterparam vcenter=$&vc
reset
let t_stop = tstart + 2*tramp_f + 0.65u
tran 5n $&t_stop
let t_peak = tstart + tramp_f
let t_enoff = t_peak + tramp_f + 200n
let vdiff = v(inp) - v(inn)
meas tran vdd_v avg v(vdd) from=0.5u to=0.9u
let vhalf = vdd_v/2
let t_from = tstart + tper
meas tran t_up when v(out)=$&vhalf rise=1 from=$&t_from to=$&t_peak
let t_from = t_peak + tper
let t_to = t_peak + tramp_f
meas tran t_dn when v(out)=$&vhalf fall=1 from=$&t_from to=$&t_to
meas tran te_up when v(strobe)=$&vhalf rise=last to=$&t_up
meas tran te_dn when v(strobe)=$&vhalf rise=last to=$&t_dn
let ta = te_up - 2n
let tb = te_up - tper - 2n
meas tran vu_a find vdiff at=$&ta
meas tran vu_b find vdiff at=$&tb
let ta = te_dn - 2n
let tb = te_dn - tper - 2n
meas tran vd_a find vdiff at=$&ta
meas tran vd_b find vdiff at=$&tb
let trip_up = (vu_a + vu_b)/2
let trip_dn = (vd_a + vd_b)/2
let offset_in = 1e3*(trip_up + trip_dn)/2
let offset_out = offset_in*0.95/0.40
let hysteresis = 1e3*(trip_up - trip_dn)
echo "offset_out_mv = $&offset_out"
echo "offset_in_mv = $&offset_in"
echo "hysteresis_mv = $&hysteresis"

* CURRENT
* Averages over whole strobe periods, so the latch charge is included with EN high.
let t_from = tstart + tper
let t_to = tstart + 6*tper
meas tran iq_on avg i(vidd) from=$&t_from to=$&t_to
meas tran ib_on avg i(vib) from=$&t_from to=$&t_to
let t_from = t_enoff + 200n
let t_to = t_enoff + 200n + tper
meas tran iq_off avg i(vidd) from=$&t_from to=$&t_to
let iq_on_ua = 1e6*iq_on
let iq_off_ua = 1e6*iq_off
let ib_ua = 1e6*ib_on
echo "iq_on_ua = $&iq_on_ua"
echo "ib_ua = $&ib_ua"
echo "iq_off_ua = $&iq_off_ua"

* DECISION TIME
* 1 mV either side of the trip point: low at the second strobe, high at the third, low at the fourth.
let vt = (trip_up + trip_dn)/2
alterparam kramp=0
alterparam kdec=1
alterparam vtrip=$&vt
reset
let t_stop = tfirst + 3*tper + 20n
tran 5n $&t_stop
meas tran vdd_v avg v(vdd) from=0.5u to=0.9u
let vhalf = vdd_v/2
meas tran te_r when v(strobe)=$&vhalf rise=3
meas tran te_f when v(strobe)=$&vhalf rise=4
meas tran to_r when v(out)=$&vhalf rise=1 td=$&te_r
meas tran to_f when v(out)=$&vhalf fall=1 td=$&te_f
let t_rise = to_r - te_r
let t_fall = to_f - te_f
let t_decide = 1e9*t_rise
if t_fall > t_rise
  let t_decide = 1e9*t_fall
end
echo "t_decide_ns = $&t_decide"
.endc

.end
