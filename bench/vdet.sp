supply-in-range detector trip points on a slow supply ramp

* SUPPLY AND REFERENCE
* 0 to 1.0 V in 10 us, then up to 60 mV over the corner supply and back down at
* 2 mV/us, so the detector's delay of under 1 us moves a trip point by less than 2 mV
.param tpeak={10u + (vdd + 0.06 - 1.0) / 2e3}
Vsupply vsrc VSS pwl(0 0 10u 1.0 {tpeak} {vdd + 0.06} {2 * tpeak - 10u} 1.0)
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vground VSS 0 0

* BIAS AND DETECTOR
Xbias VDD VSS ib_ea ib_cmp ib_gd ib_su ib_vd ib_ff ldo_bias
Rea VDD ib_ea 100k
Rcmp VDD ib_cmp 200k
Rgd VDD ib_gd 100k
Rsu VDD ib_su 300k
Rff VDD ib_ff 200k
Xvdet VDD VSS VREF ib_vd VDD_OK ldo_vdet
Cpin VDD_OK VSS 20f

.control
set num_threads=1
save v(VDD) v(VDD_OK) i(Vsupply)
tran 20n 400u 0 20n

let half = 0.5 * v(VDD)
* the logic is held in reset below about 0.8 V, so the detector is judged from 0.7 V
meas tran t_up when v(VDD_OK)=half rise=1 from=7u
meas tran t_down when v(VDD_OK)=half fall=1 from=7u
meas tran trip_up_v find v(VDD) at=$&t_up
meas tran trip_down_v find v(VDD) at=$&t_down
let hysteresis_mv = (trip_up_v - trip_down_v) * 1000
meas tran ok_early max v(VDD_OK) from=7u to=30u

echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ok_before_range_v = $&ok_early"
.endc
.end
