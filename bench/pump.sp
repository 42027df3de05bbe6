Charge pump loaded by the gate driver at full current

* SUPPLY AND CLOCK
Vsupply vsrc VSS {vdd}
Rsupply vsrc vl 1
Lsupply vl VDD 1n
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50
Vground VSS 0 0

* PUMP
* zero-volt sources split the pump's own supply and output currents from the loads
Vpump_vdd VDD vdd_pump 0
Xpump vdd_pump VSS CLK VAUX ldo_pump
Vpump_aux VAUX aux 0

* BIAS
* The lv sinks that the pump does not use run straight from VDD, the detector's through
* 300 kohm and the feed-forward's through 200 kohm. With all three on VDD the operating point did not converge at slow.
Xbias VDD VSS VDD VDD ib_gd ib_su ib_vd ib_ff ldo_bias
Rvd VDD ib_vd 300k
Rff VDD ib_ff 200k

* GATE DRIVER
* IN sits 5 mV under REF, so VG climbs slowly from VDD with both output branches conducting and the
* driver takes its full current; 12 pF of cmim on VG stands for the pass gate
Vref refs VSS 0.4
Rref refs ref 1k
Vin ins VSS 0.395
Rin ins in 1k
Xgd aux VSS in ref vg ib_gd VDD ldo_gd
XCgate1 vg VSS cap_cmim w=45u l=45u
XCgate2 vg VSS cap_cmim w=45u l=45u
XCgate3 vg VSS cap_cmim w=45u l=45u
XCgate4 vg VSS cap_cmim w=45u l=45u

* RAIL DETECTOR
* an hv PMOS diode into the bias block's 1 uA start-up sink
XMdetect rail rail aux aux sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vdetect rail ib_su 0

* PRECHARGE
* The operating point is solved with VAUX and VG at VDD, as the start-up block leaves them,
* and with both flying capacitors charged to VDD in the clock's t = 0 state (phi1 low, phi2 high).
.ic v(VAUX)={vdd} v(vg)={vdd} v(xpump.fa)={vdd} v(xpump.fb)={2*vdd}

* The default reltol gives VAUX, its ripple and the currents within 0.3% of a 1e-4 run at tt, in a third of the time.
.options method=gear vntol=1e-7
.control
set num_threads=1
save v(VAUX) v(VDD) v(xpump.vp) v(xpump.fa) v(xpump.fb) v(xpump.nw1) v(xpump.nw2) i(Vpump_vdd) i(Vpump_aux)
tran 1n 8u 0 2n

* FULL-LOAD WINDOW
meas tran vaux_v avg v(VAUX) from=6u to=8u
meas tran vaux_pp pp v(VAUX) from=6u to=8u
meas tran vp_pp pp v(xpump.vp) from=6u to=8u
meas tran iaux_a avg i(Vpump_aux) from=6u to=8u
meas tran ivdd_a avg i(Vpump_vdd) from=6u to=8u
let vaux_ripple_mvpp = vaux_pp * 1000
let vp_ripple_mvpp = vp_pp * 1000
let iaux_ua = iaux_a * 1e6
let ivdd_ua = ivdd_a * 1e6
echo "vaux_v = $&vaux_v"
echo "vaux_ripple_mvpp = $&vaux_ripple_mvpp"
echo "vp_ripple_mvpp = $&vp_ripple_mvpp"
echo "iaux_ua = $&iaux_ua"
echo "ivdd_ua = $&ivdd_ua"

* SETTLING
* last time VAUX leaves a 10 mV band around its final average
let vaux_err = abs(v(VAUX) - vaux_v)
meas tran t_settle when vaux_err=0.01 cross=last
let settle_us = t_settle * 1e6
echo "settle_us = $&settle_us"

* SWITCH STRESS
* highest switch node over the whole run, and the largest forward bias in the window at the
* recharge p-well (at VDD) and at both switched wells
* ngspice has no two-vector max, so (a + b + |a - b|) / 2 stands in for it
let fa = v(xpump.fa)
let fb = v(xpump.fb)
let vp = v(xpump.vp)
let nw1 = v(xpump.nw1)
let nw2 = v(xpump.nw2)
let plates_hi = (fa + fb + abs(fa - fb)) / 2
let plates_lo = (fa + fb - abs(fa - fb)) / 2
let wells_hi = (nw1 + nw2 + abs(nw1 - nw2)) / 2
let vstress = (plates_hi + wells_hi + abs(plates_hi - wells_hi)) / 2
meas tran vstress_max_v max vstress from=0 to=8u
let fwd_pwell = v(VDD) - plates_lo
let fwd_well1 = (fa + vp + abs(fa - vp)) / 2 - nw1
let fwd_well2 = (fb + vp + abs(fb - vp)) / 2 - nw2
let fwd_wells = (fwd_well1 + fwd_well2 + abs(fwd_well1 - fwd_well2)) / 2
let fwd = (fwd_pwell + fwd_wells + abs(fwd_pwell - fwd_wells)) / 2
meas tran fwd_max_v max fwd from=6u to=8u
let forward_mv = fwd_max_v * 1000
echo "vstress_max_v = $&vstress_max_v"
echo "forward_mv = $&forward_mv"
.endc

.end
