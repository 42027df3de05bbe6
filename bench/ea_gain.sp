error amplifier open-loop gain and unity-gain frequency at a 0.4 V common mode

* SUPPLY, BIAS AND INPUT
* the 5 uA bias sink stands for ldo_bias; OUT is fed back to INN for its operating point only
Vground VSS 0 0
Vsupply supply VSS {vdd}
Rsupply supply VDD 1
Ibias IB VSS 5u
Rbias IB VSS 100meg
Vin in VSS dc 0.4 ac 1
Rin in INP 1k
Rfeedback OUT INN 1g
Cfeedback INN VSS 1
* the Miller capacitor of ldo_gd, as if VG were held
Cload OUT VSS 5.5p
XDUT VDD VSS INP INN OUT IB ldo_ea

.control
set num_threads=1
op
let out_v = v(OUT)
echo "out_v = $&out_v"
ac dec 20 1 1g
let gain = vdb(OUT) - vdb(INP)
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
.endc
.end
