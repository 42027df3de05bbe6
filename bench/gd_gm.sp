gate driver transconductance from IN to VG with VG held at 1.35 V

* SUPPLIES, BIAS AND INPUTS
* VAUX at its pumped level, the 2.5 uA bias sink stands for ldo_bias, REF and IN at the 0.4 V reference
Vground VSS 0 0
Vaux aux VSS 2.2
Raux aux VAUX 1
Ven en VSS {vdd}
Ren en EN 1k
Ibias IB VSS 2.5u
Rbias IB VSS 100meg
Vref ref VSS 0.4
Rref ref REF 1k
Vin in VSS dc 0.4 ac 1
Rin in IN 1k
Vgate VG VSS 1.35
XDUT VAUX VSS IN REF VG IB EN ldo_gd

.control
set num_threads=1
op
let vg_current_ua = -i(Vgate) * 1e6
echo "vg_current_ua = $&vg_current_ua"
ac dec 20 10 100meg
let gm = abs(i(Vgate)) / abs(v(IN))
meas ac gm_s find gm at=1k
let gm_us = gm_s * 1e6
echo "gm_us = $&gm_us"
.endc
.end
