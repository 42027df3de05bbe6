pass device gm and gds at 2 mA with 0.19 V from drain to source

* BIAS
* source held at the regulated output, drain 0.19 V above it, gate swept through 1 kohm
Vground VSS 0 0
Vsource VOUT VSS 0.95
Vdrain VDD VSS 1.14
Vgate gate VSS 1.6
Rgate gate VG 1k
XDUT VDD VG VOUT VSS ldo_pass

.control
set num_threads=1

* GM
dc Vgate 0.95 2.4 1m
let id = -i(Vdrain)
let gm = deriv(id)
meas dc vg_2ma find v(VG) when id=2m
meas dc gm_2ma find gm at=vg_2ma
let vgs = vg_2ma - 0.95
let gm_ms = gm_2ma * 1000
echo "vgs_v = $&vgs"
echo "gm_ms = $&gm_ms"
set gm_value = "$&gm_2ma"

* GDS AT THE SAME GATE VOLTAGE
alter Vgate dc=$&vg_2ma
dc Vdrain 1.12 1.16 1m
let id = -i(Vdrain)
let gds = deriv(id)
meas dc gds_2ma find gds at=1.14
let gds_us = gds_2ma * 1e6
let gain = $gm_value / gds_2ma
echo "gds_us = $&gds_us"
echo "gain = $&gain"
.endc
.end
