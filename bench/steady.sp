LDO core at code 16 with the pump running: ripple, supply tones and loop injection
.include $ROOT/ip/ldo_core.sp

* RUN PLAN
* The 0.2 and 2 mA runs take a quiet window for the ripple from 1 to 2 us, then supply and
* injection tones from 2 us, read from 4 to 14 us (one period of the 100 kHz grid). The
* 0.5 mA run is needed for the phase margin alone, so it carries only the injection tones,
* which sit on a 200 kHz grid and are read from 3 to 8 us. Each window opens 2 us after the
* tones start, six closed-loop time constants, because the injection's onset transient
* otherwise leaks into the 100 kHz bin.
.param loop_only = {abs(iload - 0.5m) < 1u ? 1 : 0}
.param tone_start = {loop_only ? 1u : 2u}
.param supply_amp = {loop_only ? 0 : 2m}
Rplan plan VSS {tone_start * 1e6}

* SUPPLY WITH TONES
* Every tone sits on the 100 kHz grid and lies at its own distance from the nearest
* harmonic of the 10 MHz clock (for tones under 5 MHz, the tone itself), so the pump
* mixes no tone onto another, and no two tones sum or differ to a harmonic. The
* 10.2 MHz tone shares its 0.2 MHz offset only with the first injection tone, whose
* response at VOUT is a thousand times larger.
Vsupply vsrc VSS {vdd}
Vt1 vsrc n1 sin(0 {supply_amp} 100k {tone_start})
Vt2 n1 n2 sin(0 {supply_amp} 300k {tone_start})
Vt3 n2 n3 sin(0 {supply_amp} 500k {tone_start})
Vt4 n3 n4 sin(0 {supply_amp} 700k {tone_start})
Vt5 n4 n5 sin(0 {supply_amp} 900k {tone_start})
Vt6 n5 n6 sin(0 {supply_amp} 1.1meg {tone_start})
Vt7 n6 n7 sin(0 {supply_amp} 1.5meg {tone_start})
Vt8 n7 n8 sin(0 {supply_amp} 2.1meg {tone_start})
Vt9 n8 n9 sin(0 {supply_amp} 3.1meg {tone_start})
Vt10 n9 n10 sin(0 {supply_amp} 4.9meg {tone_start})
Vt11 n10 n11 sin(0 {supply_amp} 10.2meg {tone_start})
Vt12 n11 n12 sin(0 {supply_amp} 15.3meg {tone_start})
Vt13 n12 n13 sin(0 {supply_amp} 21.3meg {tone_start})
Vt14 n13 n14 sin(0 {supply_amp} 24.5meg {tone_start})
Vt15 n14 n15 sin(0 {supply_amp} 27.7meg {tone_start})
Vt16 n15 n16 sin(0 {supply_amp} 32.7meg {tone_start})
Vt17 n16 n17 sin(0 {supply_amp} 36.3meg {tone_start})
Vt18 n17 n18 sin(0 {supply_amp} 48.3meg {tone_start})
Vt19 n18 n19 sin(0 {supply_amp} 98.1meg {tone_start})
Rsupply n19 vl 1
Lsupply vl VDD 1n
Vground VSS 0 0

* REFERENCE AND CLOCK
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50

* LOOP INJECTION
* series tones between VOUT and VSENSE on the 200 kHz grid, read as T = -v(VOUT)/v(VSENSE)
* Beside the supply tones the injection is 0.25 mV, because its products with them fall on
* their bins (an odd multiple of 100 kHz plus or minus an even one).
.param inject_amp = {loop_only ? 2m : 0.25m}
Vi1 VSENSE i1 sin(0 {inject_amp} 200k {tone_start})
Vi2 i1 i2 sin(0 {inject_amp} 400k {tone_start})
Vi3 i2 i3 sin(0 {inject_amp} 600k {tone_start})
Vi4 i3 i4 sin(0 {inject_amp} 800k {tone_start})
Vi5 i4 i5 sin(0 {inject_amp} 1meg {tone_start})
Vi6 i5 i6 sin(0 {inject_amp} 1.2meg {tone_start})
Vi7 i6 i7 sin(0 {inject_amp} 1.4meg {tone_start})
Vi8 i7 VOUT sin(0 {inject_amp} 1.8meg {tone_start})

* DUT AND LOAD
* code 16 tied at the pins, comparator off
Xcore VDD VSS VOUT VSENSE VREF CLK VSS VSS VSS VSS VDD VSS VSS cmp_out rail_ok vdd_ok por_n ldo_core
Rload VOUT VSS {0.95 / iload}
XCload VOUT VSS cap_cmim w=365u l=365u

* START NEAR THE PUMPED POINT
* the operating point is solved with VAUX held here, so the loop starts closed at code 16
.ic v(xcore.vaux)=2.2

* trtol at four times its default gives the figures of trtol 7 within 0.1 dB in a fifth less time
.options reltol=1e-4 vntol=1e-7 trtol=28
.control
set num_threads=1
save v(VOUT) v(VSENSE) v(VDD) v(xcore.vaux) v(rail_ok)
* the tone onset in us comes from the resistance of Rplan
let tone_start = @rplan[resistance] * 1e-6
let loop_only = 0
if tone_start < 1.5e-6
  let loop_only = 1
end
let window_start = tone_start + 2e-6
let window_length = 10e-6 - 5e-6 * loop_only
let stop_time = window_start + window_length
* 0.8 ns holds the 98.1 MHz tone within 0.1 dB of a 0.5 ns step
tran 0.5n $&stop_time 0 0.8n

* QUIET WINDOW AND RAIL STATE
meas tran vaux_min min v(xcore.vaux) from=1u to=$&stop_time
meas tran rail_min min v(rail_ok) from=1u to=$&stop_time
echo "vaux_min_v = $&vaux_min"
echo "rail_ok_min_v = $&rail_min"
if loop_only < 0.5
  meas tran ripple_v pp v(VOUT) from=1u to=2u
  meas tran vout_v avg v(VOUT) from=1u to=2u
  let ripple_mvpp = ripple_v * 1000
  echo "ripple_mvpp = $&ripple_mvpp"
  echo "vout_quiet_v = $&vout_v"
end

* TONE WINDOW
linearize v(VOUT) v(VSENSE) v(VDD)
wrdata steady.dat v(VOUT) v(VSENSE) v(VDD)
echo "tone_start_s = $&tone_start" > steady_window.txt
echo "window_start_s = $&window_start" >> steady_window.txt
echo "window_length_s = $&window_length" >> steady_window.txt
let supply_tones = 1 - loop_only
echo "supply_tones = $&supply_tones" >> steady_window.txt
.endc
.end
