LDO core at code 16 with the pump running: ripple, supply tones and loop injection
.include $ROOT/ip/ldo_core.sp

* SUPPLY WITH TONES
* 2 mV tones on a 100 kHz grid start at 4 us, after the quiet window; none sits on a pump harmonic
Vsupply vsrc VSS {vdd}
Vt1 vsrc n1 sin(0 2m 100k 4u)
Vt2 n1 n2 sin(0 2m 700k 4u)
Vt3 n2 n3 sin(0 2m 1.1meg 4u)
Vt4 n3 n4 sin(0 2m 2.1meg 4u)
Vt5 n4 n5 sin(0 2m 3.1meg 4u)
Vt6 n5 n6 sin(0 2m 4.9meg 4u)
Vt7 n6 n7 sin(0 2m 9.9meg 4u)
Vt8 n7 n8 sin(0 2m 19.9meg 4u)
Vt9 n8 n9 sin(0 2m 49.9meg 4u)
Vt10 n9 n10 sin(0 2m 99.9meg 4u)
Rsupply n10 vl 1
Lsupply vl VDD 1n
Vground VSS 0 0

* REFERENCE AND CLOCK
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50

* LOOP INJECTION
* series tones between VOUT and VSENSE, read as T = -v(VOUT)/v(VSENSE)
Vi1 VSENSE i1 sin(0 2m 200k 4u)
Vi2 i1 i2 sin(0 2m 300k 4u)
Vi3 i2 i3 sin(0 2m 400k 4u)
Vi4 i3 i4 sin(0 2m 500k 4u)
Vi5 i4 i5 sin(0 2m 600k 4u)
Vi6 i5 i6 sin(0 2m 800k 4u)
Vi7 i6 i7 sin(0 2m 1meg 4u)
Vi8 i7 i8 sin(0 2m 1.3meg 4u)
Vi9 i8 VOUT sin(0 2m 1.7meg 4u)

* DUT AND LOAD
* code 16 tied at the pins, comparator off
Xcore VDD VSS VOUT VSENSE VREF CLK VSS VSS VSS VSS VDD VSS VSS cmp_out rail_ok vdd_ok por_n ldo_core
Rload VOUT VSS {0.95 / iload}
XCload VOUT VSS cap_cmim w=365u l=365u

* START NEAR THE PUMPED POINT
* the operating point is solved with VAUX held here, so the loop starts closed at code 16
.ic v(xcore.vaux)=2.2

.options method=gear reltol=1e-4 vntol=1e-7
.control
set num_threads=1
save v(VOUT) v(VSENSE) v(VDD) v(xcore.vaux) v(rail_ok)
tran 0.5n 16u 0 0.5n

* quiet window and rail state
meas tran ripple_v pp v(VOUT) from=2u to=4u
meas tran vout_v avg v(VOUT) from=2u to=4u
meas tran vaux_min min v(xcore.vaux) from=2u to=16u
meas tran rail_min min v(rail_ok) from=2u to=16u
let ripple_mvpp = ripple_v * 1000
echo "ripple_mvpp = $&ripple_mvpp"
echo "vout_quiet_v = $&vout_v"
echo "vaux_min_v = $&vaux_min"
echo "rail_ok_min_v = $&rail_min"

* tone window, ten whole periods of the 100 kHz grid
linearize v(VOUT) v(VSENSE) v(VDD)
wrdata steady.dat v(VOUT) v(VSENSE) v(VDD)
.endc
.end
