# Design failures

Each note gives what was seen, the cause and the fix. Runs are schematic simulations in ngspice 45.

## Divider taps shorted to the trim bits
- Seen: in the first loop check (ldo_ea, ldo_gd, ldo_pass and ldo_div with an ideal VAUX) VOUT sat at -0.25 V and FB at 1.09 V.
- Cause: the generated string named its taps t0 to t32, and SPICE names are not case-sensitive, so taps t0 to t4 were the trim inputs T0 to T4.
- Fix: tools/gen_div.py names the taps tap0 to tap32.

## Phase margin under 50 degrees at 0.8 MHz crossover
- Seen: with Cc = 3.3 pF the same loop check gave a 0.79 MHz crossover and 45 to 57 degrees (ff at 0.2 mA the worst).
- Cause: the gate pole (gate driver Gm of about 90 uS into 14 pF) sits near 1 MHz, only about the crossover frequency.
- Fix: Cc raised to 5.5 pF (five 27 um squares). The crossover moved to 0.45 to 0.57 MHz and the margin to 59 to 70 degrees in the ideal-VAUX check. The signed-off figure comes from the pumped steady bench.

## VAUX drained back into VDD by its precharge switch
- Seen: in the first startup run at tt VAUX stopped at 1.37 V while the pump's unfiltered node reached 1.84 V, RAIL_OK fell after the ramp and the search never started.
- Cause: the precharge PMOS from VDD to VAUX stayed on until the rail detector tripped, so once VAUX passed VDD it conducted from VAUX back to VDD (about 80 uA through the filter resistor) and VAUX never got 0.8 V above VDD.
- Fix: the precharge device is now a PMOS diode from VDD (gate and drain on VAUX), which lifts VAUX to VDD - |Vth| and blocks once VAUX is above VDD.

## RAIL_OK high during the supply ramp
- Seen: in the same run RAIL_OK followed VDD up to 0.9 V at 1.5 us, before the pump ran.
- Cause: RAIL_OK was taken from the VAUX-domain inverter's output, which cannot go high while VAUX is near 0 V, and the VDD-level inverter behind it read that low level as "tripped".
- Fix: the VDD-level inverters take the detector node itself, which is low until the detector conducts.

## Bias block: a second high-current state
- Seen: the first beta multiplier settled at 89 uA with its NMOS diode in triode.
- Cause: the 8x PMOS was the diode, so the resistor limited the current in its own branch but not in the 1x branch.
- Fix: the 1x PMOS is the diode and the 8x PMOS drives the NMOS diode, which has no such state.

## Bias block: start-up stall at slow
- Seen: bias.start_us was 10.35 us at slow, over the 10 us row.
- Cause: the start-up detector sat on ngate, which the kick itself raised, so the kick weakened while the cascode on the 1x branch still blocked it. The loop closed only at VDD = 1.13 V.
- Fix: the detector moved onto hgate, the last node to come up, as an hv NMOS. slow is now 8.23 us.

## Bias currents spread -35% and +50% over the corners (open)
- Seen: IB_EA is 3.22 uA at slow and 7.46 uA at fast against 4.99 uA at tt, where the aim was within 25%.
- Cause: a constant-gm reference holds gm, so its current rises with temperature (a factor of 1.62 from -40 to 105 C) and falls with the rppd sheet resistance.
- Fix: none yet. The gm that the amplifiers see stays within -12% and +2% of tt. Flat currents would need a PTAT and CTAT mix.

## Supply rejection flat at 19 to 20 dB above the loop bandwidth
- Seen: the first cut's clean-clone CI run of d7a5c25 gave 19.1 dB at fast and 19.5 dB at tt (steady, 2 mA), flat from 2 to 10 MHz, under the 20 dB row.
- Cause: the gm/ID tables give gm/gds of only 10.7 to 16 for the lv NMOS pass device at IC near 1, 0.19 V of drain voltage and L = 0.5 um, against the 20 that the budget assumed (drain-induced barrier lowering). Its gds path (-25.3 dB at 10 MHz) and its C_gd into a gate held by about 10.5 pF (1/17, not the 1/30 budgeted at low frequency) add in phase. A larger C_g or pass device buys 2 to 3 dB at most.
- Fix: ldo_ff, an inverting stage on VDD with a gain near -4, feeds the inverted supply into VG through 0.32 pF, with 1.8 Mohm and a 2 pF blocking capacitor beside it for the band near 1 MHz. The least tone is now 27.1 to 27.5 dB at 2 mA and 31.2 to 36.4 dB at 0.2 mA (steady, schematic, signoff sim, 2026-12-24). The sizing attempts are in doc/design_review.rst.

## First startup run far over its CPU budget
- Seen: the first startup run at tt took 15 min 51 s on one core against the 6 minutes budgeted.
- Cause: ngspice lowers the transient tolerance trtol to 1 when a deck holds XSPICE devices, here the d_cosim logic and its bridges.
- Fix: `set xtrtol=7` in the startup bench, which keeps trtol at its default of 7 with the bridges in place (7 min 40 s for the same deck).

## Trim search on a slow supply ramp
- Seen: with VDD reaching 1.0 V in 10 us and 1.2 V 30 us later (startup_slowramp, tt), the search began at VDD = 1.026 V, 0.11 V under the least supply. The code came out right at tt only because the tt part needs code 16. At slow the same run stopped at 17.1 us, inside the search, with ngspice's timestep too small in the pump's isolbox junction.
- Cause: the logic waited only for rail_ok, which rises once VAUX is 0.8 V above VDD. On a slow ramp that happens near 1.0 V, while the loop cannot yet reach 0.95 V, and the search compared an output that was still following VDD.
- Fix: a supply detector (ldo_vdet) compares 5/13.98 of VDD with VREF and trips at 1.120 V. The logic counts its 32 settling clocks only while both rail_ok and vdd_ok are high, and restarts the count if either falls. The same run now starts the search at 1.148 V at tt, 1.140 V at slow and 1.163 V at fast, and trims to 0.9487, 0.9492 and 0.9485 V with READY high (startup_slowramp, nominal, CI run of 521462b, 2026-12-24).

## Pump: VAUX under 2.05 V at hot, low-supply crossings
- Seen: with the first filter (6 kohm, 60 pF) the pump bench gave 2.037 V at ff, 1.14 V, 105 C with bcs passives and 2.048 V at ss, 1.14 V, 105 C with bcs.
- Cause: the gate driver draws 26 to 27 uA at 105 C (its bias current rises by half there) against the 20 uA of the budget, and 6 kohm dropped 0.15 V.
- Fix: 4 kohm and 90 pF keep the corner near 440 kHz and give 2.081 V at the worst crossing.

## Pump: well forward bias
- Seen: with 1 um well switches the falling plate pulled an output switch's well 0.28 V under vp at slow. With 4 um switches their gate charge lifted the well to 2.73 V at fast.
- Fix: 2 um well switches, 0.25 V of forward bias at worst and 2.65 V at most.

## Comparator: latch kickback turned into offset
- Seen: a single preamplifier stage gave 1.0 mV of input offset (2.4 mV at the output) with no mismatch at all.
- Cause: the latch's kick reached the inputs through the input pair's drain-well junctions and Cgd. INP recovers through 13 kohm and INN through 1 kohm, so the kick became a differential error.
- Fix: a second preamplifier stage and the latch input wells on VDD. The nominal offset is now -0.02 mV.

## Comparator: preamplifier gain lost on the real bias
- Seen: loads sized with a fixed 2.5 uA left the input pair in triode at fast (gain 0.3) once the comparator was fed from ldo_bias, which gives 0.65 times nominal at slow and 1.5 times at fast.
- Fix: loads sized for the fast corner, plus the second stage.

## Comparator: leakage with EN low
- Seen: 69 nA at fast, mostly the minimum-length latch tail and gate PMOS.
- Fix: L = 0.5 um on the tail and 0.25 um on the gate PMOS, 33 nA at fast.

## Gate driver over 20 uA at fast (open)
- Seen: the driver draws 17.5 uA from VAUX at tt, 11 uA at slow and 27 uA at fast.
- Cause: it mirrors the constant-gm bias current, which spreads -35% and +50% over the corners.
- Fix: none yet. The pump holds VAUX at 2.08 V or more at every corner and crossing with this load.

## Supply detector: convergence lost during the ramp at fast
- Seen: with ldo_vdet in the core, the startup runs at fast with mismatch samples 2 and 3 stopped at 4.8 to 4.9 us (VDD = 0.63 V) with ngspice's timestep too small, reported at the bias block's start-up node. Nothing in the circuit was moving there. A 2 ns step limit moved the failure from sample 3 to sample 2, and a larger wire load, a lower vntol or gmin and a second-order gear method did not help.
- Cause: found by taking parts out of the sample 3 deck. Without the detector the run went on, and without only its hysteresis switch (a PMOS from VDD across a quarter unit of the string, off during the ramp) it went on too.
- Fix: the detector has no hysteresis switch, so it trips at 1.120 V both ways (1.118 V falling on the 2 mV/us sweep, from its delay). The logic still starts the count again if vdd_ok falls during the search.

## Slow-ramp bench: timestep too small at slow
- Seen: in the clean-clone CI run of 8afaa1a (2026-12-24), startup_slowramp at slow stopped at 17.1 us, with VDD at 1.031 V, VAUX at 1.96 V and the pump running, with ngspice's timestep too small at the p-well junction of the pump's isolbox. The design before the supply detector stopped at the same time in the same junction, so the detector does not cause it.
- Cause: not found. The junction is 0.9 V in reverse there. Over the last 40 points, as the step shrank from 5 ns to 0.05 ns, the saved waveforms (VDD, VAUX, vp, both flying capacitors, one output switch's well, a plate) show only a recharge edge (fa rising 35 mV to VDD) and 20 mV of supply ringing; the junction's own currents were not saved.
- Fix: a 2 ns step limit in this bench, as a bench setting, with no change to the circuit. The run at slow then went to the end (search at VDD = 1.140 V, VOUT 0.9492 V, code 16, READY high; signoff sim at slow, 2026-12-24).

## Supply detector: no hysteresis, so a marginal supply could hold the search
- Seen: without the switch the rising and falling trips lay 2 mV apart (1.1192 and 1.1171 V at tt, vdet bench). A part whose trip sits high, on a supply near the least 1.138 V at the pin with the pump's spikes on it, can then drop vdd_ok once in every bit, and the search repeats its bit for as long as that lasts.
- Cause: the hysteresis switch had been taken out for the convergence failure above.
- Fix: xmh, a 4/0.13 um PMOS driven from okb, shorts 0.2 unit at the top of the string once VDD_OK is high, and the string was lengthened so that the trips are 1.1242 V rising and 1.1077 V falling at tt, 16.3 to 16.8 mV apart over the three corners (vdet bench, signoff sim, 2026-12-25). The convergence failure did not come back. Startup at fast ran to its end nominal and under mismatch samples 1 to 3, also with gear and without itl4 and rshunt as the decks were then, and so did startup at tt and slow, startup_slowramp at the three corners and trim under 3 mismatch samples at the three corners. Its cause is still not found.

## Pump bench: no operating point at slow
- Seen: with the detector's sink tied straight to VDD like the other unused lv sinks, the pump bench's operating point failed at slow (gmin and source stepping both failed).
- Fix: the bench feeds that sink through 300 kohm, as the comparator bench does. VAUX is 2.186 V at slow, as before.

## Supply detector: trip spread under mismatch
- Seen: 30 mismatch samples of the vdet bench at tt gave a trip sigma of 3.7 to 4.8 mV, 3.7 to 4.4 sigma below the 1.138 V least supply at the pin, where 6 were needed.
- Cause: the 1 um input pair and the short PMOS mirror, whose threshold spread adds straight to the comparison with VREF.
- Fix: the pair is 20/4 um with four fingers and the mirror 2/20 um, and the second stage's source is copied from the first so that its offset tracks. The sigma is 1.94 mV at tt and 1.96 mV at slow (vdet, 30 samples, signoff sim, 2026-12-24), 9.5 sigma or more.

## Trim logic: a bit decided in a supply dip
- Seen: the first cut's logic counted only 16 low clocks of vdd_ok before restarting, so a shorter dip in a bit's settling lowered VOUT and the strobe set the bit wrongly; an MSB decided so leaves the output 14 mV or more high with READY asserted.
- Fix: a bit whose 20 clocks saw vdd_ok low is tried again. The search restarts from code 16 only after 16 low clocks in a row, or at once when rail_ok falls.

## Trim logic: a dip at the strobe missed by the repeat
- Seen: with the repeat rule in place, 15 of the logic bench's dip cases that start at a bit's strobe still kept a wrong bit.
- Cause: vdd_ok passes the two-flop synchroniser, so a dip that starts at the strobe reached the logic only after the bit's last clock, when the bit was already kept.
- Fix: the strobe moved from the bit's 20th clock to its 19th, so the synchronised vdd_ok of the strobe's own clock still falls inside the bit. All dip cases now end at the code of a clean search (logic bench, bench/ldo_trim_tb.sv).

## Trim logic: a dip just before the strobe charged to the next bit
- Seen: once the logic bench's detector model let VOUT sag 150 ns before vdd_ok fell, 16 dip cases that start 20 ns before a bit's strobe ended on a wrong code with READY high, one or more at every bit (logic bench with the strobe in the 19th clock).
- Cause: the last vdd_ok sample counted against a bit was the one taken at its strobe edge. The detector answers after VOUT has begun to fall, so the dip reached the synchroniser after that edge and was charged to the next bit.
- Fix: the strobe is in the bit's 17th clock, so each bit's 20 synchronised samples reach two clocks past its strobe and a dip that starts just before it repeats the bit. VOUT now settles for 16 clocks after a code change instead of 18. All dip cases end at the code of a clean search.

## Trimmed output 0 to 2 mV low
- Seen: the first cut's 12 startup runs trimmed to between -1.9 and +0.1 mV of 0.95 V.
- Cause: the last SAR decision compared at the code-16 tap itself, so the kept code was the one just below the target.
- Fix: FB_SENSE is taken half a segment below the code-16 tap. The nominal trim bench moved from -1.38, -0.83 and -1.36 mV to +0.71, -0.83 and +0.71 mV at tt, slow and fast (signoff sim, 2026-12-24).

## Trim bench: timestep too small in the pump's isolated well (open)
- Seen: trim runs at slow under mismatch stopped now and then with ngspice's timestep too small at the p-well junction of the pump's isolbox, the junction of the slow-ramp note above.
- Cause: not found.
- Fix: itl4 = 100 and a 1 Tohm shunt from each node (rshunt) in the startup, trim and slow-ramp benches made it rarer: one failure in about 37 runs since. Neither setting moves a figure by more than a few microvolts.

## Startup at fast: timestep too small after the core was extracted
- Seen: in the clean-clone CI run of 799894a (2026-12-25), the first run with the four drawn blocks extracted, startup at fast stopped at 21.9 us with ngspice's timestep too small, again named at the inner junction of the pump's isolbox. The stop fell on a clock edge one clock before READY. The junction was 1.12 V in reverse and carried -1.6 pA, and the flying capacitors, output wells and plates saved over the last 50 ns showed nothing unusual.
- Cause: not found. The junction is far from both forward bias and breakdown there, and ngspice names the last element that failed its convergence test, so the step that failed may lie elsewhere.
- Fix: the startup, trim, slow-ramp, steady and loadstep benches use trapezoidal integration, ngspice's default, instead of gear. The same deck then ran to its end (it also did with gear and a 2 ns step). On one deck each at tt, run by ngspice from that CI run's folders (extracted core, 2026-12-25), trapezoidal against gear gave 0.950221 against 0.950218 V and 137.06 against 137.32 uA on the trim bench, 61.60 against 61.64 mV of undershoot on loadstep, and 28.38 against 28.40 dB of least supply rejection, 0.0940 against 0.0926 mV p-p of ripple and the same 65.85 degrees of phase margin on steady at 2 mA. The runs took 16%, 11% and 17% less CPU.

## Comparator disable kicks VOUT at READY (open)
- Seen: when CMP_EN falls at READY, VOUT rises by about 3 mV for about 1 us (startup and trim benches).
- Cause: not traced yet. The comparator's inputs hang on FB_SENSE, a tap of the feedback string, which is the likeliest path.
- Fix: none in the circuit yet. The benches read the trimmed output over the half microsecond that starts 1 us after READY.

## Trim bench: search before VOUT settles at slow (open)
- Seen: on the trim bench's 1 us supply ramp at slow, VOUT reaches its target only about 2 us after RAIL_OK, so the 32 settling clocks at code 16 end before VOUT has settled.
- Cause: the count starts on RAIL_OK and VDD_OK, not on VOUT; on the startup bench's 10 us ramp VOUT has settled long before.
- Fix: none yet. The first decision still comes about 1 us after VOUT settles, and all 9 mismatch runs trim inside 0.94 to 0.96 V.

## Pass array extracted finger by finger
- Seen: Magic extracted the drawn ldo_pass as 220 separate transistors, one a finger, where the schematic has one device of 220 fingers.
- Fix: layout/merge.py joins parallel fingers of the extracted netlist into one device with the summed width, as the schematic has it, and keeps every parasitic capacitance. The extracted benches still take about 27% more CPU than on the schematic (loadstep at tt: 175 s against 222 s).

## Logic flow: global density items from the platform's DRC deck
- Seen: in the first run of the trim logic through the stock OpenROAD flow, `make drc` (the platform's sg13g2_minimal deck on 6_final.gds) gave 13 items, one for each global density rule (Activ, GatPoly and Metal1 to Metal5), each marking the whole 140 um die. The router's DRC report and the antenna check were clean.
- Cause: these rules judge density over the whole chip or over 800 um tiles. The flow fills Metal1 to TopMetal2 only and places no Activ or GatPoly fill, and a block this small cannot carry the chip's share.
- Fix: flow/flow.py runs the same deck with its own switch densityRules=false and counts every other item. Density is left to the chip's fill.

## Logic flow: dummy clock loads listed without parasitics
- Seen: the first timing session after the flow stopped on three drivers without parasitics, clkload0/Y to clkload2/Y.
- Cause: the clock tree builder adds these inverters as dummy loads on the leaves, and their outputs drive no net, so the SPEF has nothing for them.
- Fix: flow/timing.tcl counts only the unannotated drivers that drive a net, and the script fails on any of those.

## Steady bench: supply tones below 1 MHz read low
- Seen: at tt and 2 mA the steady bench read 38.5 dB of rejection at 100 kHz, against 50.0 dB from a single 10 mV tone at 100 kHz on the same core (sweeps/psr_10khz.sp run at 100 kHz, 2026-12-25) and 50.4 dB from the model. Its other tones below 1.5 MHz scattered between 37 and 51 dB.
- Cause: the loop injection, not the pump. Runs of the steady deck at tt and 2 mA on the extracted core (2026-12-25): with the supply tones moved off the clock's harmonics (no two at the same distance from one), the 100 kHz tone still read 38.8 dB. With the injection removed it read 48.6 dB and 300 kHz read 61.5 dB. With the injection on and the 100 kHz supply tone alone, VOUT held 10 to 13 uV in every odd 100 kHz bin, where no tone was. Two effects add up. The window opened 1 us after the tones started, under two closed-loop time constants at the 0.48 MHz crossover, so the injection's onset transient leaked across the bins: with the window 1 us later the lone tone read 50.6 dB and the empty bins held 0.2 to 0.7 uV. The 2 mV injection also mixes with the supply tones in the loop, and its products (an odd multiple of 100 kHz plus or minus an even one) fall on the supply tones: 300 kHz read 41.5, 51.7 and 55.7 dB at 2, 0.5 and 0.25 mV of injection.
- Fix: the window opens 2 us after the tones, the injection is 0.25 mV in the runs that carry supply tones (2 mV in the 0.5 mA run, which has none), and the supply tones keep distinct distances from the clock's harmonics. At tt and 2 mA the 100 kHz tone reads 50.17 dB, against 50.04 dB from the single tone, and the least tone, the phase margin and the ripple moved by under 0.02 dB, 0.2 degrees and 0.1 uV. The 300 kHz tone still reads 6 dB under the run without injection, at 3.3 uV of response.

## Pump: supply ring sets the benches' time step
- Seen: in a 3 us copy of the loadstep deck at tt, 85% of the time points fell in the 8 ns after each clock edge, at about 0.1 ns apart. With the bench's 1 nH supply inductance cut to 1 pH the run took 3455 points instead of 6205.
- Cause: the pump's 22 pF supply decoupling rings with the supply's 1 ohm and 1 nH near 1 GHz after every plate edge, and decays over about 8 ns.
- Fix: a smaller predriver stage slows the plate edges from 0.1 to 0.2 ns, so the spike that starts the ring is a third smaller (23 against 33 mV p-p on VDD in that deck) and the deck takes 5615 points.
- Not kept: 3.2 ohm of rsil in series with the decoupling damped the ring and, with the slower edges, cut the points to 3817 and the spike to 19 mV p-p. The loadstep bench at tt took 78.6 CPU-s against 108.5 and the steady bench 164 against 252, with the same figures and 0.056 mV p-p of ripple against 0.094. But the 70 ps node that it makes stopped ngspice with the timestep too small at a clock edge in 3 of 15 power-up runs under trapezoidal and gear integration alike, and an ideal 3.2 ohm resistor in its place stopped too, while the same runs without it went to their ends.
- Not kept: plate edges of 0.5 to 0.9 ns from a predriver of 0.5/0.5 um, which took the supply spike to 10 mV p-p but raised the pump's supply current from 55 to 80 uA at tt, because the output stage conducts from both rails while its gate moves slowly.

## Power-up benches: timestep too small at the pump's isolbox
- Seen: with the XSPICE trtol raised from 7 to 28 (as in the steady bench) the trim bench at tt stopped at 2.70 us. After the clock-loss holds, the new reset and the detector's hysteresis came in, the first clean-clone CI run below lost startup at slow at 4.0 us (trtol 14), and runs of the 15 power-up decks (9 trim, 3 startup, 3 slow-ramp) lost 1 to 4 of them with trapezoidal integration at trtol 7 and 14 and with gear at trtol 28, at slow, tt and fast alike. Each stop came at or near a clock edge and named a junction of the pump's isolbox or the supply node. The slow-ramp stop at fast went away with the detector's hysteresis switch held off, but a copy with 100 fF on its gate stopped earlier, at 4.6 us.
- Cause: not found. The stops move with the step sequence and with any change to the netlist, so none of the decks that stopped points at one element.
- Fix: a 2 ns step limit in the startup, trim and slow-ramp benches, trtol 14, and the bench clock's high level following the supply ramp, as a VDD CMOS input's does (it had swung to the final supply while VDD was still rising). With these the 15 decks and every CI run went to their ends.

## Trim bench: VAUX precharged gives no earlier search
- Seen: the trim bench with VAUX started at 2.2 V (an .ic at t = 0) raised RAIL_OK at 2.21 us, as the bench without it did.
- Cause: RAIL_OK waits for the bias block's start-up current on the 1 us ramp, not for the pump.
- Fix: none needed. The bench keeps the pump's charge-up, which the startup bench shows as well.

## Model: feed-forward capacitor at a tenth not caught
- Seen: the first planted fault for the model drew C_x at a tenth of its area. The model followed it (least rejection at 2 mA from 27.7 to 20.6 dB at tt and from 28.2 to 20.1 dB at fast, agreeing with its own transistor tone within 0.2 dB), but no row failed, because the model_psr row asks for 20 dB.
- Cause: with C_x at a tenth the stage's resistive path and the smaller capacitor still cancel part of the drain's leak, so the rejection stays just above the limit.
- Fix: none to the fault, which stays in as a listed miss. A second fault, C_x's stage-side terminal tied to VDD, turns the injection into an in-phase coupling and takes the model to 19.7 dB at tt and 19.3 dB at fast (signoff sim on a patched copy, 2026-12-25).

## Startup measures: the ready figure replaced READY's waveform
- Seen: a wrdata of v(READY) placed after the startup bench's measures failed with "no such vector READY".
- Cause: ngspice keeps the node READY as the vector `ready`, and startup_measure.inc set `let ready = ready_low / vdd_v` once the final window was measured, which replaced the waveform with a scalar. No measure read v(READY) after that line, so no figure was affected.
- Fix: the vector is now ready_fraction and is still printed as `ready`. The startup bench at tt wrote the same run.log before and after the change.

## CI over 30 minutes once the model and flow benches came in
- Seen: the clean-clone CI run of d7d6010 (2026-12-25) took 30 min 8 s of wall time and 173.0 CPU minutes. The spec check took 1224 s, and the three slow-ramp runs started 16 minutes into it and ended last.
- Cause: signoff starts the runs in the order of the rows, the locked rows first. The slow-ramp rows were project rows at the end of signoff/ldo.toml, so their runs, about 4.5 CPU minutes each, made the tail of the check with few other runs beside them.
- Fix: a first try moved the project rows into a file included ahead of the lock, but signoff still started the locked rows' runs first. The slow-ramp rows now form a configuration of their own (signoff/ldo_slow_ramp.toml, with the locked corners copied), and `make signoff` runs every configuration at once, so the slow-ramp runs and the drawn blocks' checks start beside the regulator's. The model bench's tone window went from 2 to 1.5 us and its mismatch copies from 30 to 20, about 25 s less a run.

## Model: 3.9 dB high at 10 kHz and fast
- Seen: the model gave 46.01, 46.83 and 44.06 dB of supply rejection at 10 kHz and 2 mA (tt, slow, fast) against 46.03, 47.74 and 40.17 dB from the long transistor runs.
- Cause: two couplings from VDD were left out. The tap tree's on switches have their gates at VDD, and their leakage into the tree puts 6.7 nA per volt of VDD into FB at tt and 79 nA at fast (the divider's block run at 1 kHz), but the model kept only the capacitive part of that coupling. The bias block's outputs and RAIL_OK also move with VDD, while the EA, gate driver and ldo_ff were biased from fixed bench currents. AC runs of the core at DC with VAUX from a source gave 46.02, 47.69 and 40.33 dB at 10 kHz, and 45.46, 46.75 and 40.16 dB with the three bias outputs replaced by fixed sinks. At fast the divider's supply pin alone gave 3.6 mV per volt at VOUT, 38% of the total.
- Fix: the model stamps the real part of the divider's coupling, and the block copies driven from the supply draw their bias from their own ldo_bias copy on that supply, with the gate driver's enable carrying the supply's tone. The model now gives 45.96, 47.67 and 40.12 dB (model bench, 2026-12-25).

## Model: the 9.9 MHz tone reads higher beside the other tones (open)
- Seen: in the model's pumped run at tt the 9.9 MHz tone reads 30.37 dB alone, 30.53 dB beside 1 mV tones at 2 and 25.3 MHz and 30.65 dB beside 2 mV tones. The 2 and 25.3 MHz tones read within 0.02 dB at 1 and 2 mV.
- Cause: not traced. The reader is not it: with the 9.9 MHz tone left out, its column reads 0.29 uV against 59 uV, and no product of the other two tones with the clock harmonics reads more than 1.1 uV. Nor is the time step: a 1 ns step limit moved the three readings by 0.01 dB.
- Fix: none. The locked row reads the three-tone run.

## Trim budget: comparator spread from the preamplifier alone
- Seen: the budget took the comparator's sigma from DC copies of the preamplifier, 0.71 mV at the output at tt, against 1.03 mV from the comparator bench's 30 samples.
- Cause: mostly the draws. On one set of 20 draws at tt the whole comparator, strobed on a staircase of 0.2 mV steps, tripped 0.04 mV (mean, at the input) from the preamplifier's DC zero with a spread of 0.08 mV, most of it the staircase's step, and the preamplifier's sigma on those draws was 0.93 mV at the output. The DC copies still left out the latch, the kick and the mean offset that they add.
- Fix: the trim_budget bench strobes 20 whole comparator copies in a successive-approximation search and adds their mean and three sigma. The sigma is 1.02, 1.01 and 1.08 mV and the mean 0.18 mV at the output at tt, slow and fast.

## Trim budget: a slow operating point for the mismatch copies
- Seen: the DC run of 20 divider, bias and comparator copies together took 30 CPU s at tt, 19 s of it in an operating point that needed dynamic gmin stepping. The dividers alone took 3.9 s and the bias and comparator copies alone 4.6 s.
- Cause: not traced.
- Fix: the dividers run alone, and the comparators in their own search.

## Comparator search: no operating point from bench current sources
- Seen: with each comparator's IB fed from a 2.54 uA bench sink in place of its ldo_bias copy, the search deck's operating point failed with the timestep too small at the first IB node.
- Fix: each copy draws from its own ldo_bias copy, as on the comparator bench. A .nodeset on IB also converged, but at a voltage that would have to be typed for each corner.

## Power-on reset: no hysteresis, and no reset at fast
- Seen: the first power-on reset, a PMOS diode into a long NMOS sink read by an inverter, gave no hysteresis and released at 1.072 V at slow, 30 mV under the supply detector's least rising trip (bench/por.sp on the earlier ldo_startup: 0.779 and 0.777 V at tt, 1.072 and 1.071 V at slow). At fast (ff, 105 C) POR_N never crossed half the supply on the way up or down between 0.5 and 1.32 V, and a run of the reset alone on a faster ramp showed it following VDD from about 0.1 V, so the logic was never reset there.
- Cause: the diode node sits near 0.4 VDD at low supply at 105 C, where the leakage of both devices sets it, and the inverter's trip near 0.4 VDD read it as high. Where it did work, the trip was twice the PMOS's Vsg, so it spread with the threshold.
- Fix: a long NMOS compares a resistor tap of VDD with its threshold against a 2.6 Mohm resistor load, which outpulls the detector's subthreshold current at any low supply, and the third inverter shorts part of the divider's lower leg while in reset. POR_N now rises at 0.82, 0.89 and 0.81 V and falls at 0.72, 0.79 and 0.71 V at tt, slow and fast (bench/por.sp, signoff sim, 2026-12-25), and the reset alone draws about 0.9 uA at 1.2 V and tt, against 4.3 uA before.

## POR bench: timestep too small with the idle pump
- Seen: the first POR bench loaded VAUX with the pump itself, clock held low. At fast it stopped at 8.8 us (VDD = 0.58 V) with ngspice's timestep too small, named at the clock source's branch, with the new and the earlier ldo_startup alike.
- Cause: not found. The pump's isolated-well junction has stopped other runs the same way (notes above).
- Fix: the bench loads VAUX with the pump's 90 pF output filter alone, as cap_cmim, since the reset takes nothing from VAUX and the clock is idle there.

## Bias bench at slow: timestep too small at the ramp's end
- Seen: in the clean-clone CI run of c56c918 (2026-12-25) the bias bench at slow stopped with ngspice's timestep too small at the end of the supply ramp, named at the supply's inductor node.
- Cause: not found, as for the power-up benches' stops at the pump's isolbox (notes above).
- Fix: a 1 Tohm shunt from each node to ground (rshunt), as in the power-up benches. The bench ran to its end at every corner in the clean-clone CI runs of 50e63e1, 9b75ff6, fb6843e and 420dff3, with bias_startup at 7.9, 8.3 and 7.4 us at tt, slow and fast on the schematic bias bench.

## Output unregulated with READY high when the clock stops
- Seen: on the extracted core at code 16 and 2 mA with the clock stopped at 4 us and restored at 30 us (sweeps/clock_loss.sp, signoff sim, 2026-12-25), RAIL_OK fell 3.13 us after the last clock edge at slow and 2.16 us at fast. VG then drifted to 1.66 V at slow and 1.17 V at fast, and VOUT to 1.098 V (1.105 V at most) and 0.869 V by 30 us. When the clock came back VOUT fell to 0.628 V at slow and rose to 1.062 V at fast before it settled. READY is a flip-flop clocked by CLK, so it stayed high throughout.
- Cause: RAIL_OK low turns the gate driver off, and nothing set VG's level. The hold device was an NMOS from VDD, which cannot pull a gate that sits above VDD down, so VG floated on its capacitors, with the error amplifier's output, which runs to a rail once the loop is open, coupled in through C_c.
- Fix: the hold is an hv PMOS from VDD with its well on VG and its gate driven from a second VAUX-domain inverter, so VG is tied to VDD whenever RAIL_OK is low, from below at power-up and from above when the clock stops. VOUT then sits at VDD - Vgs: 0.68, 0.81 and 0.99 V at slow, tt and fast at 2 mA, and 0.74, 0.88 and 1.085 V at 0.2 mA, where the fast corner is above 1.0 V. READY at the pin is the logic's READY and RAIL_OK through a kit gate (sg13g2_and2_1) in ldo_top.

## Clock return: VOUT jumped with the gate held at VDD
- Seen: with the PMOS hold alone, the same runs held VOUT at 0.68 V (slow) and 0.99 V (fast) during the loss, but on the clock's return VOUT rose to 1.066 V at slow and fell to 0.565 V at fast.
- Cause: with the loop open the error amplifier's output went to a rail, low at slow where VOUT sat under its target and high at fast where it sat above. When RAIL_OK rose the driver started from that rail and slewed VG until the Miller capacitor brought EA_OUT back to REF, 0.4 V away at slow and 0.9 V at fast.
- Fix: an lv NMOS in ldo_startup ties EA_OUT to VREF, the driver's REF, while RAIL_OK is low, so the driver restarts balanced. VOUT now stays within 0.678 to 0.964 V at slow and 0.945 to 0.987 V at fast after the return, and settles within 10 mV in 2.1 and 0.6 us.

## Trim bench: RAIL_OK high for a moment during the 1 us ramp at slow (open)
- Seen: in the clean-clone CI runs of c56c918 and 50e63e1, two of the three trim runs at slow (samples 1 and 3, then 1 and 2, as the draws moved) raised RAIL_OK at 0.62 us, with VDD near 0.7 V, and printed a least VAUX - VG of -0.088 to -0.094 V after it. The other runs raise RAIL_OK near 2.2 us (tt), 1.7 us (fast) and 3.0 us (slow). The trim bench of 88d4f89 at slow, on its own draws, raised RAIL_OK at 2.92 to 2.99 us in all three samples (signoff sim, 2026-12-25). Every row on these runs is met, and POR_N, which releases near 0.89 V at slow, holds the logic over that time.
- Cause: not traced. The rail detector's node floats until the bias block's sink starts, and the clock-loss holds changed the loads in the start-up block.
- Fix: none yet.
