trim divider tap ratio at codes 0, 16 and 31

* SUPPLY, SENSE INPUT AND CODE BITS
Vground VSS 0 0
Vsupply supply VSS {vdd}
Rsupply supply VDD 1
Vsense sense VSS 0.95
Rsense sense VSENSE 10
V0 b0 VSS 0
V1 b1 VSS 0
V2 b2 VSS 0
V3 b3 VSS 0
V4 b4 VSS 0
R0 b0 T0 1k
R1 b1 T1 1k
R2 b2 T2 1k
R3 b3 T3 1k
R4 b4 T4 1k
XDUT VSENSE VSS VDD FB FB_SENSE T0 T1 T2 T3 T4 ldo_div

.control
set num_threads=1
op
let high = v(VDD)
let ratio_0 = v(FB) / v(VSENSE)
let ratio_sense = v(FB_SENSE) / v(VSENSE)
echo "ratio_0 = $&ratio_0"
echo "ratio_sense = $&ratio_sense"
set first = "$&ratio_0"

alter V4 dc=$&high
op
let ratio_16 = v(FB) / v(VSENSE)
echo "ratio_16 = $&ratio_16"
let high = v(VDD)

alter V0 dc=$&high
alter V1 dc=$&high
alter V2 dc=$&high
alter V3 dc=$&high
op
let ratio_31 = v(FB) / v(VSENSE)
* output step a code at a 0.4 V reference
let step_mv = (0.4 / ratio_31 - 0.4 / $first) / 31 * 1000
echo "ratio_31 = $&ratio_31"
echo "step_mv = $&step_mv"
.endc
.end
