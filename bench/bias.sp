bias reference start-up on a 10 us supply ramp

* SUPPLY
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vl 1
lsup vl vdd 1n
vaux auxsrc 0 2.2
raux auxsrc aux 10

xbias vdd 0 ib_ea ib_cmp ib_gd ib_su ib_vd ldo_bias

* LOADS
* PMOS diodes stand in for the amplifier and comparator loads, about 0.55 V below VDD at 5 uA
xlea aea aea vdd vdd sg13_lv_pmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
vmea aea ib_ea 0
xlcmp acmp acmp vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
vmcmp acmp ib_cmp 0
xlvd avd avd vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=0.8p ad=0.76p ps=6.4u pd=5.52u
vmvd avd ib_vd 0
xlgd agd agd aux aux sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmgd agd ib_gd 0
* about 330 kOhm, so the rail detector pin sits near 0.9 V
xlsu vdd asu 0 rppd w=0.5u l=150u b=3
vmsu asu ib_su 0

.control
set num_threads=1
save i(vmea) i(vmcmp) i(vmvd) i(vmgd) i(vmsu) i(vsup)
tran 10n 30u

* SETTLED CURRENTS
meas tran ea_avg avg i(vmea) from=28u to=30u
meas tran cmp_avg avg i(vmcmp) from=28u to=30u
meas tran vd_avg avg i(vmvd) from=28u to=30u
meas tran gd_avg avg i(vmgd) from=28u to=30u
meas tran su_avg avg i(vmsu) from=28u to=30u
meas tran sup_avg avg i(vsup) from=28u to=30u
let ib_ea_ua = ea_avg * 1e6
let ib_cmp_ua = cmp_avg * 1e6
let ib_vd_ua = vd_avg * 1e6
let ib_gd_ua = gd_avg * 1e6
let ib_su_ua = su_avg * 1e6
let iq_core_ua = (-sup_avg - ea_avg - cmp_avg - vd_avg - su_avg) * 1e6
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_vd_ua = $&ib_vd_ua"
echo "ib_gd_ua = $&ib_gd_ua"
echo "ib_su_ua = $&ib_su_ua"
echo "iq_core_ua = $&iq_core_ua"

* START TIME
* A reference that stayed off prints no start_us, so the row fails as not measured.
if ea_avg < 2.5e-6
  echo "bias_dead = 1"
else
  let ea_target = 0.9 * ea_avg
  meas tran t_start when i(vmea)=$&ea_target rise=1
  let start_us = t_start * 1e6
  echo "start_us = $&start_us"
end
.endc

.end
