LDO core at code 16 with the pump running: supply rejection at 10 kHz
.include $ROOT/ip/ldo_core.sp

* RUN PLAN
* One supply tone from 1 us, read over exactly one of its periods from 2 us after the onset
* (3 to 103 us at 10 kHz, which also holds 1000 clock periods), as the steady bench waits. Ronset and Rtone carry the
* onset in us and the tone in Hz into the control block.
* The tone is 10 mV, five times the steady bench's, because the loop's gain at 10 kHz leaves
* only tens of microvolts at VOUT, and that must stand well above the solver's error on VOUT
* at reltol 1e-4. 10 mV is still small against the 0.19 V of dropout at the least supply.
.param tone_start = 1u
.param tone_freq = 10k
.param tone_amp = 10m
Ronset plan VSS {tone_start * 1e6}
Rtone plan VSS {tone_freq}

* SUPPLY WITH ONE TONE
Vsupply vsrc VSS {vdd}
Vtone vsrc n1 sin(0 {tone_amp} {tone_freq} {tone_start})
Rsupply n1 vl 1
Lsupply vl VDD 1n
Vground VSS 0 0

* REFERENCE AND CLOCK
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50

* DUT AND LOAD
* code 16 tied at the pins, comparator off, VSENSE on VOUT with no injection
Xcore VDD VSS VOUT VOUT VREF CLK VSS VSS VSS VSS VDD VSS VSS cmp_out rail_ok vdd_ok por_n ldo_core
Rload VOUT VSS {0.95 / iload}
XCload VOUT VSS cap_cmim w=365u l=365u

* START NEAR THE PUMPED POINT
* the operating point is solved with VAUX held here, so the loop starts closed at code 16
.ic v(xcore.vaux)=2.2

.options reltol=1e-4 vntol=1e-7 trtol=28
.control
set num_threads=1
save v(VOUT) v(VDD) v(xcore.vaux) v(rail_ok)
let tone_start = @ronset[resistance] * 1e-6
let tone_freq = @rtone[resistance]
let window_start = tone_start + 2e-6
let window_length = 1 / tone_freq
let stop_time = window_start + window_length
tran 0.5n $&stop_time 0 0.5n

* LOOP STATE OVER THE WINDOW
meas tran vout_avg_v avg v(VOUT) from=$&window_start to=$&stop_time
meas tran vaux_avg_v avg v(xcore.vaux) from=$&window_start to=$&stop_time
meas tran rail_ok_min_v min v(rail_ok) from=$&window_start to=$&stop_time

* TONE WINDOW
linearize v(VOUT) v(VDD)
wrdata psr_tone.dat v(VOUT) v(VDD)
echo "tone_start_s = $&tone_start" > psr_tone_window.txt
echo "window_start_s = $&window_start" >> psr_tone_window.txt
echo "window_length_s = $&window_length" >> psr_tone_window.txt
echo "supply_tones = 1" >> psr_tone_window.txt
.endc
.end
