Design review
=============

The architecture was reviewed before any circuit work by reviewers who had only the specification and the architecture notes. They worked concrete cases through it and reported eight faults, each with its failing case. The table keeps each fault, its severity, what the design does about it and the run or test that covers it. Figures are ngspice 45 simulations and name their bench, corner and run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - DR1
     - blocker
     - An .ac or .noise analysis at ngspice's transient operating point never runs the clock, so the pump does not switch, VAUX sits near VDD and the loop is held off.
     - Every figure of the whole regulator comes from a transient with the pump running. The steady bench takes a 1 us quiet window for the ripple, then supply tones and a series injection at VSENSE, read over one period of the 100 kHz grid (10 us). The 0.5 mA run carries the injection tones alone, on a 200 kHz grid read over 5 us.
     - steady prints vaux_min_v and rail_ok_min_v over its window (tt, 2 mA: 2.247 V and 1.168 V, extracted core, clean-clone CI run of 91f1f20). Recorded run below: 2 and 5 mV tones.
   * - DR2
     - blocker at slow
     - The doubler's recharge NMOS with its body at VSS sees 1.14 V of source-body bias at ss, -40 C, VAUX falls under load, and rail_ok at VDD + 0.5 V still rises.
     - Both recharge NMOS sit in one isolated p-well (isolbox) tied to VDD. rail_ok trips at VAUX - VDD of 0.80 V at tt (0.91 V slow, 0.67 V fast) with about 0.13 V of hysteresis. The search restarts if rail_ok falls, and READY stays low at codes 0 and 31.
     - pump bench, VAUX 2.186 V at slow with the driver's load (project row pump_vaux, schematic, CI run of 91f1f20). startup at slow below. The planted fault flying_caps_tenth_pump is caught by pump_vaux. The same patch aimed at function_tt (flying_caps_tenth) was caught too in the clean-clone CI run of 799894a, where READY had not risen at tt when the run ended at 36.5 us; that entry was dropped in the third review (T1) for its cost, since it repeats the pump bench's patch. In the runs of the first cut it was a listed miss, with VAUX near 1.99 V and a correct trim.
   * - DR3
     - serious
     - At ff, 105 C and 0.2 mA a 0.8 MHz crossover with a slow gate pole leaves 41 to 50 degrees.
     - Cc = 5.5 pF puts the crossover at 0.38 to 0.60 MHz. The gate driver draws 17.5 uA at tt from ldo_bias (27 uA at fast, where the bias currents rise by half). C_g = 10 pF gives C_VG of about 14 pF against 0.47 pF of pass C_gd, a ratio of 1/30 at low frequency. Above the crossover C_Miller and C_gs move with VG, and the first cut's tones measured C_gd/C_VG,hf = 1/17 (about 10.5 pF holding the gate).
     - steady phase margin at 0.2, 0.5 and 2 mA: 61.9, 64.6 and 65.9 deg at tt, 63.4, 65.7 and 65.9 at slow, 59.4, 62.8 and 65.1 at fast (extracted core, clean-clone CI run of 91f1f20).
   * - DR4
     - serious
     - The planned pass sizes run at IC 1.1 to 4.8 at 2 mA, where Vdsat crowds the 0.19 V of dropout and gm/gds falls.
     - L = 0.5 um and W = 1100 um (220 fingers) put IC near 1 at 2 mA and 105 C, with Vdsat 0.16 V at tt_hot. The kit's models give gm/gds of only 11 to 16 there, not 20, so the first cut's supply rejection above the loop bandwidth was 19 to 20 dB. The supply feed-forward (C1 below) closes it.
     - loadstep undershoot 74.7 mV at fast (extracted core, CI run of 91f1f20). steady psr at every corner, 0.2 and 2 mA.
   * - DR5
     - serious
     - The locked rows imply 185 to 280 CPU minutes.
     - One steady bench serves supply rejection, phase margin and ripple, and its 0.5 mA run carries the loop-gain tones alone. Core benches start from an operating point solved with VAUX held at 2.2 V. The startup and trim benches stop 1.5 us after READY and set xtrtol, because the XSPICE logic otherwise cuts trtol to 1. The nine mismatch runs use the trim bench, whose supply ramp is 1 us instead of 10 us; the slow-ramp bench reaches its knee in 1 us and runs only the slow segment. The benches that run the pump use trapezoidal integration, which took 11 to 17% less CPU than gear for the same figures (doc/failures.md).
     - Recorded runs below, and the CPU table of the clean-clone CI run.
   * - DR6
     - serious
     - At the default reltol of 1e-3 the error on VOUT is as large as the ripple limit, and a 10 MHz tone beats with the clock.
     - The steady deck runs at reltol 1e-4 and vntol 1e-7, with trtol at 28. The 10 MHz point is a 9.9 MHz tone, and no tone sits on a pump harmonic.
     - Recorded runs below: reltol 1e-4 and 1e-5, and trtol 7, 14 and 28.
   * - DR7
     - minor
     - Minimum-length tap switches near threshold at 0.4 V put the tap pole at 6 to 16 MHz and cost phase.
     - Tap switches are lv NMOS of 2/0.5 um, the string is 54.9 kohm, and the comparator hangs on the fixed code-16 tap.
     - steady phase margin at slow: 63.4 deg at 0.2 mA, 65.9 at 2 mA (extracted core, CI run of 91f1f20).
   * - DR8
     - minor
     - A 475 ohm rppd load draws 1.84 mA at slow and 2.19 mA at fast.
     - The startup bench's 475 ohm is an ideal bench resistor standing for the VCO.
     - startup prints iload_ma: 2.001 mA at tt, 2.003 at slow, 2.002 at fast (extracted core, CI run of 91f1f20).

Recorded runs
-------------

- DR5, first startup run: ``signoff sim`` on bench/startup.sp at tt, one core, 15 min 51 s of wall time. In that run the pump never got 0.8 V above VDD (see doc/failures.md). With xtrtol = 7 the same deck took 7 min 40 s, and after the fixes a startup run takes about 6 min a corner (three corners in 6 min 12 s on three cores).
- DR2, startup at slow, nominal (the CI run of 521462b below; an earlier ``signoff sim`` before the supply detector gave the same figures except 0.666 V of headroom): VAUX 2.184 V, least VAUX - VG after rail_ok 0.665 V, the five SAR decisions 0, 1, 1, 1, 1 (code 16, READY high), VOUT 0.9492 V after trim.
- DR1, steady at tt and 2 mA, supply tones of 2 and 5 mV (deck built outside signoff with the same models): 20.81 and 20.82 dB at 1.1 MHz, 19.57 and 19.58 dB at 9.9 MHz, and a phase margin of 66.52 and 66.47 degrees.
- DR6, steady at tt and 2 mA, reltol 1e-4 and 1e-5 (same decks): ripple 0.0941 and 0.0943 mV p-p, 19.575 and 19.579 dB at 9.9 MHz, phase margin 66.52 degrees in both. The 1e-4 run took 7 min 35 s and the 1e-5 run 15 min 32 s on one core.
- DR5, one whole ``bash .ci/run`` in a clean clone of main on 2026-12-24 (8 cores, ``signoff run`` with 12 jobs): 35 min 16 s of wall time and 217 CPU minutes, ending SIGNOFF OPEN. The spec check took 26 min. Of that, the nine steady runs took the most (8 to 12 min each, 13 min as a group), then the twelve startup runs (8 to 9 min each, 10 min as a group). The faults check took 9 min, most of it two startup reruns. An earlier run of the working tree with 6 jobs took 49 min. The run held to two cores was not made.
- DR5, ``bash .ci/run`` in a clean clone of main at 521462b on 2026-12-24, after the supply detector and the slow-ramp bench were added (8 cores, 12 jobs): 42 min 14 s of wall time, ending SIGNOFF OPEN with exit code 0. The spec check took 32 min: the twelve startup runs 10 to 12 min each (12 min as a group), the nine steady runs 11 to 14 min each (14 min as a group), and the three startup_slowramp runs 13 to 14 min each, which started 18 min into the check and ended last. The faults check took 10 min. CPU minutes were not summed for this run.
- DR5, ``bash .ci/run`` in a clean clone of main at 799894a on 2026-12-25, the first run with the four drawn blocks extracted (8 cores, 12 jobs): 34 min 51 s of wall time and 188.8 CPU minutes (user plus system, /usr/bin/time), ending SIGNOFF FAIL. Startup at fast stopped with the timestep too small (doc/failures.md), and the flying_caps_tenth fault was now caught, so its listed-miss row had to leave signoff/pending.
- DR5, ``bash .ci/run`` in a clean clone of main at 91f1f20 on 2026-12-25, with trapezoidal integration in the benches that run the pump (8 cores, 12 jobs): 27 min 58 s of wall time and 151.4 CPU minutes (9028 s user, 55 s system), exit code 0. The regulator's configuration ends SIGNOFF OPEN (spec check 1097 s, faults 480 s), and ldo_pass, ldo_ea, ldo_gd and ldo_div each end SIGNOFF PASS. A run held to two cores was not made.
- DR5, ``bash .ci/run`` in a clean clone of main at f947393 on 2026-12-25 with an empty HOME, after the power-up benches were given a shared include and the layout script a shared row method: 27 min 31 s of wall time and 145.4 CPU minutes (8675 s user, 50 s system), exit code 0, with the same verdicts. Every figure in the run folders equals that of the 91f1f20 run. Sampled the same way, steady took 44.1 CPU minutes, trim 29.7 and startup 14.1.

- DR5, ``bash .ci/run`` in a clean clone of main at d7d6010 on 2026-12-25, the first run with the model, noise, logic and flow benches and the two model faults: 30 min 8 s of wall time and 173.0 CPU minutes (10302 s user, 76 s system), exit code 0, ending SIGNOFF OPEN with only the listed-miss fault open. The spec check took 1224 s and the faults 483 s. The wall time was over 30 minutes because the slow-ramp runs formed the tail of the spec check (doc/failures.md).
- DR5, a run of 32370b6, which moved the project rows ahead of the lock, was stopped after about 10 minutes, because its slow-ramp runs had still not started.
- DR5, ``bash .ci/run`` in a clean clone of main at fadbe2a on 2026-12-25 with an empty HOME, with the slow-ramp rows in their own configuration and every configuration started at once: 27 min 8 s of wall time and 163.5 CPU minutes (9737 s user, 74 s system), exit code 0. The regulator's configuration ends SIGNOFF OPEN, with only the listed-miss fault ff_injection_cap_tenth open (spec check 1084 s, faults 496 s). ldo_slow_ramp (566 s), ldo_pass, ldo_ea, ldo_gd and ldo_div end SIGNOFF PASS. Every transistor figure equals that of the d7d6010 and f947393 runs. A run held to two cores was not made.

- DR5, the run held to two cores: ``bash .ci/run`` in a clean clone of main at 69e91d0 (fadbe2a with the sign-off job count taken from the cores, 3 jobs here) on 2026-12-25 with an empty HOME, started under ``taskset -c 0,1``: 1 h 16 min 40 s of wall time and 150.3 CPU minutes (8946 s user, 69 s system), exit code 0, with the same verdicts. The regulator's spec check took 3752 s and its faults 785 s, and ldo_slow_ramp 1090 s beside it. Every figure equals that of the fadbe2a run on 8 cores.

CPU of the fadbe2a run by bench, read from /proc every 3 s in the same way, which catches 157.9 of the 163.5 minutes. Targets are those of the architecture's CPU table.

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Runs
     - Count
     - CPU min
     - Target
   * - steady, 3 corners and 3 loads
     - 9
     - 43.4
     - 50
   * - trim, 3 corners and 3 mismatch samples
     - 9
     - 30.4
     - 35
   * - startup, 3 corners
     - 3
     - 14.1
     - 18
   * - startup_slowramp, 3 corners (ldo_slow_ramp)
     - 3
     - 14.2
     - 10
   * - loadstep 7.1, comparator 6.0, vdet 3.4, pump 1.5, bias 0.5
     - 72
     - 18.5
     - 20
   * - model 4.5, noise 3.5, flow 0.6 (and its DRC), logic
     - 11
     - 8.6
     - 20
   * - faults: flying_caps_tenth 8.1, comparator_inputs_swapped 7.2, ff_injection_cap_on_supply 4.6, ff_injection_cap_tenth 4.6, flying_caps_tenth_pump 2.0, pass_inner_ties_dropped 0.2 (trim_dip_repeat_dropped not sampled)
     - 7
     - 26.7
     - 12
   * - DRC and block benches of the drawn cells, sampled
     -
     - 1.0
     - 10
   * - whole run, /usr/bin/time
     -
     - 163.5
     - 175

The slow-ramp runs and the faults stay over their targets, the faults because the model's two faults rerun the model bench at every corner and the listed miss runs as well.

CPU of the 91f1f20 run by bench, read from /proc every 3 s while it ran. The sampling misses short processes and those outside the run folders (DRC, LVS, extraction and the unit tests), so the rows sum to 146.5 of the 151.4 minutes. Targets are those of the architecture's CPU table.

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Runs
     - Count
     - CPU min
     - Target
   * - steady, 3 corners and 3 loads
     - 9
     - 44.7
     - 50
   * - trim, 3 corners and 3 mismatch samples
     - 9
     - 34.4
     - 35
   * - startup, 3 corners
     - 3
     - 15.8
     - 18
   * - startup_slowramp, 3 corners
     - 3
     - 13.5
     - 10
   * - loadstep 7.7, comparator 6.9, vdet 3.5, pump 1.6, bias 0.6
     - 72
     - 20.3
     - 20
   * - faults: flying_caps_tenth 7.9, comparator_inputs_swapped 7.1, flying_caps_tenth_pump 2.0 (pass_inner_ties_dropped not sampled)
     - 5
     - 17.0
     - 12
   * - block benches of the drawn cells, sampled
     - 3
     - 0.2
     -
   * - whole run, /usr/bin/time
     -
     - 151.4
     - 155

The slow-ramp runs and the faults stay over their targets. The whole-regulator benches ran the extracted core. Both fault runs on the startup bench run to the bench's 36.5 us end, because READY never rises under either fault.

Second review
-------------

A second reading of the architecture and the specification reported further cases without simulating them. Each case was run on the shortest bench that could show it, and each one that held is kept below with its fix and the rows that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 25

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - On a supply ramp slower than 10 us, rail_ok rises near VDD = 1.0 V, so the one-time search runs while the loop cannot yet reach 0.95 V. The code is kept wrong, either high with READY high or at 31 with READY low and no retry. Shown before the fix by startup_slowramp at tt, where the search began at VDD = 1.026 V.
     - A supply detector referred to VREF (ldo_vdet) trips at 1.120 V, with no hysteresis (see doc/failures.md). The logic starts its 32-clock count only while rail_ok and vdd_ok are both high, and starts it again if either falls during the search.
     - startup_slowramp, VDD to 1.0 V in 10 us and to the corner supply 30 us later (rows slow_ramp_search_supply, slow_ramp_function and slow_ramp_ready). vdet (rows supply_detect, supply_detect_quiet and supply_detect_mismatch). The logic testbench's cases "supply late" and "supply drop in search".

Recorded runs for the second review
-----------------------------------

- SR1, startup_slowramp before the fix (``signoff sim``, nominal): at tt the search began at VDD = 1.026 V; at slow the run stopped at 17.1 us with the timestep too small in the pump's isolated-well junction, so that case was not run to its end.
- SR1, after the fix, the CI run of 521462b: the search began at VDD = 1.148, 1.140 and 1.163 V at tt, slow and fast, VOUT trimmed to 0.9487, 0.9492 and 0.9485 V, and READY was high at all three. The vdet bench gave a rising trip of 1.1203, 1.1206 and 1.1202 V, and 1.1105 to 1.1314 V over 30 mismatch samples at tt.

Review of the first cut and the supply feed-forward
---------------------------------------------------

The first cut and the supply feed-forward added to the architecture were read by reviewers before this work, against the first cut's clean-clone CI run of d7a5c25. Their findings are kept here with the fix and the run or test that covers each. C4 and C6 were closed in the stage that added the model and the logic's signoff benches.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - blocker
     - psr misses at fast and 2 mA, 19.1 dB flat from 2 to 10 MHz. Above the loop bandwidth the pass device's gds path and its C_gd into a gate held by C_g alone add in phase.
     - ldo_ff, an inverting stage on VDD with a gain of about -4, injects into VG through C_x = 0.32 pF, with R_x = 1.8 Mohm and a 2 pF blocking capacitor beside it (attempts below).
     - steady psr at every corner, 0.2 and 2 mA (row psr); tones near 0.7 MHz among those read.
   * - C2
     - serious
     - ldo_vdet's trip sigma of 4.8 mV at tt leaves 3.7 sigma to the 1.138 V least supply at the pin.
     - The input pair is 20/4 um with four fingers and the mirror 2/20 um; the second stage's source copies the first's. The sigma is 1.9 to 2.0 mV.
     - vdet (rows supply_detect and supply_detect_mismatch); 30 samples at slow, recorded below.
   * - C3
     - minor
     - The SAR's last decision compares at the code-16 tap, so the trimmed results sit 0 to 2 mV low.
     - FB_SENSE is taken half a segment below the code-16 tap (tools/gen_div.py).
     - trim bench, nominal and 9 mismatch runs, recorded below; tests/test_gen_div.py.
   * - C4
     - serious
     - Nothing measures the supply rejection from 1 to 100 kHz.
     - The model gives the supply rejection from 1 kHz to 100 MHz at both loads, and ``make psr10k`` keeps one long transistor tone at 10 kHz on record.
     - model bench, row model_psr; the 10 kHz runs at tt, slow and fast, 2 mA, recorded below.
   * - C5
     - serious
     - CI took 264 CPU minutes and 44 minutes of wall time on 8 cores.
     - Shorter runs: the trim bench for the mismatch runs, startup ending after READY, the steady bench's 0.5 mA run with the loop-gain tones alone and trtol 28, the slow-ramp bench's short knee.
     - CPU table of the clean-clone CI run below.
   * - C6
     - serious
     - The logic bench runs from the unit tests, and the pending list called it not built.
     - The testbench and a reset test are the signoff bench ``logic`` (tools/logic_bench.sh), and the unit test that ran the testbench is gone.
     - rows logic_bench and logic_reset; fault trim_dip_repeat_dropped.
   * - C7
     - minor
     - ldo_startup had no wire loads, the bias bench loaded ldo_bias with stand-ins, and the startup measurement had no test.
     - Wire loads in ldo_startup; the bias bench loads ldo_bias with the EA, the gate driver behind its enable, ldo_ff, the comparator, the detectors and the start-up block; one measurement include for startup, startup_slowramp and trim.
     - bias (row bias_startup); tests/test_startup_measure.py on PWL waveforms with known answers.
   * - FF1
     - serious
     - R_x sized from R_x·C_x = C_g/G_VG (about 340 kohm) over-injects at 0.2 mA, about 18.5 dB near 0.77 MHz.
     - R_x sized at 0.2 mA: 1.8 Mohm. The smallest R_x of the attempts (about 1 Mohm) gave the least figure, 25.3 dB at fast and 0.2 mA.
     - steady psr at 0.2 mA, every corner, with tones at 0.7 and 0.9 MHz.
   * - FF2
     - serious
     - A DC path from ldo_ff through R_x into VG loads the gate driver and costs VAUX headroom at slow.
     - The 2 pF blocking cap_cmim in series with R_x.
     - startup at slow prints the least VAUX - VG after RAIL_OK.
   * - FF3
     - serious
     - The CPU table summed to 196 minutes and carried three faults where four are required.
     - The table of the architecture was rebuilt. Here: the layout fault is planted; the logic fault comes with the logic bench.
     - CPU table below; signoff/pending row fault_logic.
   * - FF4
     - serious
     - A supply dip of under 16 clocks during a bit's settling lowers VOUT, the strobe sets the bit wrongly, and the search ends 14 mV or more high with READY asserted.
     - A bit whose 20 clocks saw vdd_ok low is tried again. The search restarts from code 16 only after 16 low clocks in a row, or at once when rail_ok falls. The strobe is taken in the bit's 19th clock, so a dip that the two-flop synchroniser delays is still seen.
     - The logic bench's dip cases (bench/ldo_trim_tb.sv); the transistor dip run at slow (`make dip`), recorded below.
   * - FF5
     - minor
     - The bias bench omitted ldo_ff, a new load on the constant-gm reference.
     - ldo_ff is among the bias bench's loads.
     - bias (row bias_startup).

Supply feed-forward: sizing attempts
------------------------------------

k = gds/gm + C_gd/C_VG,hf of the pass device, read from the first cut's tones, is 0.11 at 0.2 mA and 0.13 at 2 mA. With a stage gain near -4, C_x·4 must stand near k·C_VG,hf, about 0.3 pF. Each attempt was first run on the core's AC design aid (bench/core_ac.sp through sweeps/aid.toml, VAUX from a 2.25 V source behind the pump's filter), and the adopted one on the steady bench. The aid agreed with the steady bench to 0.5 dB on the tones above 1 MHz before ldo_ff (19.46 dB against 19.5 at tt and 2 mA) and after it (26.8 dB against 27.26), and on the phase margin (66.40 against 66.42 degrees). Below 0.5 MHz the aid reads higher, because it holds VAUX fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Attempt
     - Run
     - Result
   * - Gain device of eight units, Rl 46 um (rppd), C_x 14.7 um square, R_x 110 um (rhigh)
     - core_ac, tt, slow, fast, 0.2 and 2 mA, 2026-12-24
     - least psr 27.6 dB, but 30.5 uA in the stage at tt, over its 30 uA
   * - Six units, Rl 56 um (14 kohm), C_x 14, 14.7 and 15.5 um square (0.29 to 0.36 pF) against R_x 60, 110 and 180 um (about 1.0, 1.8 and 2.9 Mohm)
     - core_ac, the same corners and loads, 2026-12-24
     - least psr 25.3 dB (R_x 60 um, fast, 0.2 mA, near 0.7 MHz: over-injection, FF1) to 28.1 dB; R_x 110 um was the best balance of the two loads
   * - Adopted: six units, Rl 56 um, C_x 14.7 um (0.32 pF), R_x 110 um (1.8 Mohm), 2 pF blocking
     - core_ac, then steady at tt, slow and fast (signoff sim, schematic, 2026-12-24)
     - core_ac least 26.5 dB. steady least tone at 2 / 0.2 mA: 27.26 / 36.42 dB at tt, 27.13 / 31.79 at slow, 27.48 / 31.16 at fast (0.7 MHz tone at fast and 0.2 mA: 33.2 dB). Stage current 22.8 uA at tt, 14.9 at slow, 33.7 at fast; gain -3.7 to -4.0 (11.4 to 12.1 dB) over the corners.

What C_x and its resistor touch, from the same steady runs and the startup and loadstep benches (signoff sim, schematic, 2026-12-24): phase margin at 2, 0.5 and 0.2 mA 66.42, 65.15 and 62.44 degrees at tt, 66.41, 66.2 and 63.93 at slow, 65.71, 63.48 and 60.07 at fast; ripple 0.096 / 0.020 mV p-p at tt (2 / 0.2 mA); load step undershoot 62.0, 51.8 and 75.2 mV; in startup, largest Vgs 0.443, 0.515 and 0.382 V, least VAUX - VG after RAIL_OK 0.549, 0.653 and 0.405 V, quiescent current 139.9, 110.1 and 193.4 uA (tt, slow, fast). The AC aid's .noise at its DC point (no pump running), 10 kHz to 100 MHz at tt: 132.6 uVrms at 2 mA with ldo_ff against 133.3 without, and 135.7 against 136.4 at 0.2 mA, so the stage adds no noise that this estimate can see. psr_10mhz, the stretch row, stays open: 28.5 to 30.0 dB at 2 mA, because the stage's output pole near 25 MHz leaves its injection about 20 degrees late at 10 MHz.

With the four core blocks drawn and extracted (clean-clone CI run of 91f1f20), the least tone at 2 / 0.2 mA is 28.4 / 34.5 dB at tt, 28.0 / 30.3 at slow and 29.1 / 29.8 at fast, and the 10 MHz tone at 2 mA reads 30.5, 30.6 and 29.5 dB.

Before the trtol of the steady bench was raised from 14 to 28, both settings and reltol 2e-4 were run at fast, 0.2 and 2 mA: the figures agreed within 0.07 dB and the ripple within 0.3%, and the two runs took 964 s and 806 s of CPU. At tt and 0.2 mA, trtol 7 and 14 gave the same figures. These comparisons were made with gear integration and were not repeated after the steady bench moved to trapezoidal integration.

Recorded runs for this review
-----------------------------

- C2, vdet with 30 mismatch samples (``signoff sim``, schematic, 2026-12-24): at tt a mean trip of 1.11907 V with sigma 1.94 mV, 9.8 sigma below 1.138 V; at slow 1.11928 V with sigma 1.96 mV, 9.5 sigma. Before the change the sigma was 3.7 mV in the same run at tt (4.4 sigma). The nominal trip is 1.1192, 1.1194 and 1.1191 V at tt, slow and fast, the delay 0.5 to 0.6 us and the current 7.8 uA at tt.
- C3, trim bench, nominal (``signoff sim``, schematic, 2026-12-24): the error after trim was -1.38, -0.83 and -1.36 mV at tt, slow and fast with FB_SENSE at the code-16 tap, and +0.71, -0.83 and +0.71 mV with it half a segment lower. Over the 9 mismatch runs of the trim bench the mean output is 0.950242 V with a spread of 0.57 mV, every run inside 0.94 to 0.96 V, and the error before trim is -10.37 to +0.58 mV.
- FF2 and C7, startup and bias (``signoff sim``, schematic, 2026-12-24): trimmed output 0.950706, 0.95126 and 0.950724 V (codes 17, 17, 18), t_trimmed 13.0, 13.9 and 12.0 us; bias start-up 7.91, 8.25 and 7.40 us with the real loads.

Crossings
---------

Each block's shortest bench was run once outside CI (``make crossings``, sweeps/crossings.toml, schematic, nominal, no mismatch) at four crossings of the specification's ranges: fast_low (ff, 1.14 V, 105 C, bcs passives), slow_high_hot (ss, 1.32 V, 105 C, wcs), ss_bcs (ss, 1.14 V, -40 C, bcs) and ff_wcs (ff, 1.32 V, 105 C, wcs). The fifth, slow and cold, is the slow corner of every CI run. Figures are given in that order. The core_ac, loadstep, steady, pump and comparator runs were made on 2026-12-24 with ldo_ff in place; the trim, bias and vdet runs on 2026-12-25 with the logic and divider of this commit.

- core_ac (design aid), least supply rejection at 2 / 0.2 mA: 23.96 / 28.4, 27.4 / 37.4, 26.7 / 35.0 and 27.6 / 36.6 dB. The steady bench was run at the worst of them, fast_low: least tone 24.19 / 27.79 dB at 2 / 0.2 mA, phase margin 66.36 / 61.21 degrees, ripple 0.162 / 0.079 mV p-p, VAUX 2.065 V.
- loadstep undershoot: 74.6, 74.6, 53.0 and 74.1 mV.
- pump, VAUX with the driver's load: 2.081, 2.478, 2.167 and 2.468 V.
- comparator: decides correctly at all four, with a nominal offset under 0.07 mV.
- trim, nominal: trimmed output 0.95036, 0.95039, 0.94877 and 0.9507 V, READY high at all four (at 15.3, 15.5, 16.1 and 15.2 us); the search began at VDD = 1.1397, 1.3191, 1.1405 and 1.3172 V; largest Vgs 0.348, 0.426, 0.523 and 0.326 V; least VAUX - VG after RAIL_OK 0.629, 0.988, 0.576 and 0.895 V.
- bias start-up with the real loads: 7.44, 7.73, 8.24 and 7.44 us.
- vdet rising trip: 1.1191, 1.1188, 1.1192 and 1.1192 V, falling 1.7 to 2.4 mV lower.

No block stopped working and no row's limit was crossed at these points, so no crossing was added as a row.

Supply dip in the search
------------------------

FF4's transistor case, ``make dip`` (sweeps/dip_slow.sp, the slow corner, schematic, nominal, 2026-12-25, with the logic of this commit): the supply at the source falls to 1.05 V for 1 us, 0.7 us into the MSB's settling (the pin reaches 1.036 V). VDD_OK is low for 13 clocks and RAIL_OK stays high, but the power-on reset, which releases near 1.07 V at slow, resets the logic: the first strobe comes 51 clocks (the 32-clock wait and 19) after VDD_OK returns. The search ends at code 17 with VOUT at 0.95116 V and READY high, the code that the startup bench reaches at slow without a dip (0.95126 V, signoff sim, 2026-12-24). With the dip at 1.09 V (``--at dip_v=1.09``) the reset holds, VDD_OK is low for 12 clocks, the MSB is tried three times (seven strobes in all), and the search ends at code 17, 0.95116 V and READY high. A dip under the power-on reset's release is outside the specification's supply range; restarting from it is the intended behaviour.

Supply rejection at 10 kHz
--------------------------

The steady bench's lowest tone is 100 kHz. Below it the model gives the curve, and one long transistor run at 10 kHz is kept on record. ``make psr10k`` runs sweeps/psr_10khz.sp through sweeps/psr_10khz.toml, which is the steady bench's core at code 16 with the pump running, one 10 mV supply tone from 1 us and VSENSE tied to VOUT with no injection. tools/psr_tone.py reads the tone's phasors at VDD and VOUT with the steady bench's reader over exactly one period, from 2 to 102 us, and prints psr_10k_db as 20 log10 of their ratio.

The runs below were made on 2026-12-25 with ``signoff sim`` at 2 mA, nominal, with ldo_pass, ldo_ea, ldo_gd and ldo_div extracted and the other blocks as schematics. Figures are as printed. The tone at VDD read 10.006, 10.002 and 10.005 mV.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 14 20

   * - Corner
     - psr_10k_db
     - VOUT tone (uV)
     - VOUT mean (V)
     - VAUX mean (V)
     - rail_ok least (V)
     - CPU min
   * - tt
     - 46.027
     - 49.992
     - 0.94865
     - 2.2597
     - 1.172
     - 34.4
   * - slow
     - 47.737
     - 41.042
     - 0.94917
     - 2.1838
     - 1.1151
     - 34.3
   * - fast
     - 40.174
     - 98.071
     - 0.94643
     - 2.4376
     - 1.2865
     - 36.7

The tt figure is the whole ``make psr10k`` call under /usr/bin/time (2061 s user and 5 s system, with the layout step). slow and fast ran side by side in one call (``PSR10K_CORNER=slow,fast``, 4269 s user and 9 s system for both), and each one's figure is its wall time on its own core. The three runs are in build/psr10k/tt_2e-3 and build/psr10k/slow_fast_2e-3. At every corner the VOUT tone lies within 10 degrees of opposite phase to the VDD tone.

We checked the reading in three ways, all at tt and 2 mA:

- The same deck with a 100 kHz tone read over 10 us (``--at tone_freq=100e3`` and the reader at 100 kHz), as a short trial before the long run: 50.043 dB with 31.475 uV at VOUT, in 240 s of CPU.
- The same deck with no tone (``--at tone_amp=0``), read from 2 to 30 us with VAUX written too. VAUX rose from its 2.2 V start to 2.2597 V and VOUT held within 0.1 uV from 4 us on. The rest of that start-up transient adds 0.012 uV to a 10 kHz reading that begins at 2 us, and the fundamental of its 28 us window read 0.041 uV with no tone.
- In the three long runs the VOUT bins from 20 to 50 kHz read 0.07 to 0.25 uV, read afterwards from each run's waveform with the same reader.

The 0.2 mA load and a run at reltol 1e-5 were not made.

Model against the transistor benches
------------------------------------

The model bench compares the model with its own transistor tone at 9.9 MHz and 2 mA, run on the same netlists in the same command. Single runs of the bench (``signoff sim signoff/ldo.toml model``, extracted blocks, 2026-12-25, commit a84d2eb) gave:

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Corner
     - model at 9.9 MHz (dB)
     - tone (dB)
     - psr_err_db
     - least, 0.2 / 2 mA (dB)
     - phase margin, 0.2 / 2 mA (deg)
   * - tt
     - 29.84
     - 30.39
     - 0.55
     - 35.66 / 27.70
     - 61.8 / 65.8
   * - slow
     - 30.27
     - 30.58
     - 0.31
     - 34.19 / 27.25
     - 62.5 / 65.4
   * - fast
     - 28.72
     - 29.41
     - 0.70
     - 30.54 / 28.23
     - 59.5 / 65.0

Against the steady bench at tt (CI run of f947393, same netlists), the model's rejection at 2 mA is within 1.2 dB of every tone from 1.5 to 99.9 MHz (28.14 against 28.63 dB at 19.9 MHz, 28.39 against 28.38 at 49.9 MHz, 32.03 against 32.03 at 99.9 MHz), and its loop gain within 0.2 dB and 1 degree of every injection tone at 0.2 and 2 mA (crossover 483 kHz against 480 kHz, phase margin 65.8 against 65.85 degrees at 2 mA). Below 1.5 MHz the steady tones read 2 to 22 dB lower than the model. A single 100 kHz tone on the same core reads 50.04 dB against the model's 50.41, so that gap lies in the steady bench's low tones (doc/failures.md). The third review traced it to the loop injection and mended the bench (T4).

At 10 kHz and 2 mA the model gives 46.01, 46.83 and 44.06 dB at tt, slow and fast, against 46.03, 47.74 and 40.17 dB from the long runs above. At fast the model read 3.9 dB high there. The third review (T3) found the main missing path in the divider's tap switches, whose gates sit at VDD and whose leakage into the tree puts 79 nA per volt of VDD into FB at fast (6.7 nA at tt), with the bias currents' dependence on VDD worth 0.56, 0.94 and 0.17 dB at 10 kHz. With both stamped the model gives 45.96, 47.67 and 40.12 dB. The model_psr row's least figure lies above 1 MHz at every corner.

The trim error budget printed by the same runs is 8.35, 8.33 and 8.45 mV at tt, slow and fast: one LSB of 2.06 to 2.08 mV, 2.11 to 2.23 mV for three sigma of the comparator's preamplifier offset referred to the output, 4.06 to 4.07 mV for three sigma of the sense tap's ratio error and 0.08 mV of load regulation. The trim bench's nine mismatch runs measured 0.9497 to 0.9516 V in the CI run of 91f1f20, inside the budget's 0.95 V +- 8.5 mV. The comparator bench's 30 samples give a sigma of 1.03 mV at the output, against 0.71 mV from the preamplifier copies alone, which the third review (T2) found to come from which 20 draws were taken: on one set of draws at tt the whole comparator tripped within 0.04 mV of its preamplifier's zero. The trim budget now takes 20 whole comparator copies (trim_budget bench).

The first planted fault for the model, C_x at a tenth of its area, moved the model's least rejection at 2 mA from 27.7 to 20.6 dB at tt and from 28.2 to 20.1 dB at fast, and the model still agreed with its tone within 0.2 dB, but no row failed. It stays in as a listed miss. The second, C_x's stage-side terminal tied to VDD, gives 19.7 dB at tt and 19.3 dB at fast, with the model within 1.5 dB of its tone (18.3 and 18.1 dB), and fails model_psr (signoff sim on patched copies, 2026-12-25).

One model bench run took about 2 CPU minutes a corner (120 to 130 s user in the runs above), most of it the tone transient, and one noise run about 45 s. With the tone window cut to 1.5 us and 20 mismatch copies (commit 32370b6), the clean-clone CI run of fadbe2a gives psr_err_db of 0.57, 0.37 and 0.64 dB (tones 30.40, 30.64 and 29.36 dB) and trim budgets of 8.29, 8.28 and 8.36 mV at tt, slow and fast. Its other model figures equal those in the table, and the model bench took 4.5 CPU minutes for its three corners.

Third review: the built regulator
---------------------------------

Once every row of the specification was built (main at 88d4f89), the regulator was read again by three reviewers, one on the circuits and layout, one on whether each figure measures what it claims and one on limits, errors and mode changes, and its CI was run on a clean clone on a second machine of the same kind. Each finding is kept below with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - T1
     - serious
     - A clean-clone CI of 88d4f89 on a second machine took 58 min 26 s and 376 CPU minutes and ended SIGNOFF FAIL, because the steady runs at 0.2 mA and loadstep at slow and fast passed their 20 and 10 minute time-outs. On 2 cores of that machine the run would need about 190 minutes.
     - Every bench's minutes cover 13 times its slowest run here (three times over on a machine 2.8 times slower with 12 jobs on 8 cores). The CI's cost is counted in reference runs. The model faults rerun one fast-corner row, the duplicate flying-capacitor fault is gone, the steady bench steps at 0.8 ns, the slow-ramp lead is 4 us and the power-up benches run at trtol 14. Their step is 2 ns and the bench clock follows the supply ramp, because a 5 ns step stopped on the pump's isolbox junction (doc/failures.md). 40 reference runs were not reached after three attempts (below): attempt 3 counted 79.3, and the same benches counted 70.0 at fb6843e and 72.8 at 420dff3, against reference runs of 113.1 and 120.8 CPU-s on a later machine.
     - Clean-clone CI runs below, each beside the reference run on the same machine.
   * - T2
     - serious
     - At code 16 the output already sits within 10 mV, so the function and trim_mismatch rows cannot tell a working search from a dead one.
     - Every power-up bench prints code_error, the final code less the code that its own error before trim calls for, and decision_code_error, the code at the pins less the code that the comparator's decisions spell. Rows startup_code and trim_code (within 2 codes) and search_decisions and trim_decisions (0). The trim budget uses 20 whole comparator copies and is the row trim_budget (at most 10 mV).
     - The patched copy below; fault trim_search_stuck (row search_decisions_tt).
   * - T3
     - serious
     - The model is judged only where it was fitted, reads 3.9 dB high at 10 kHz and fast, types VAUX's gain as 2.0 and does not wrap its phase.
     - Block parameters fitted at 4.47 MHz. Tones at 2.0, 9.9 and 25.33 MHz in the model's own run, at distinct offsets from the clock's harmonics. VAUX's gain measured from the 2 MHz tone. The divider's resistive coupling from VDD and the bias copies on the supply stamped, which brings the 10 kHz figure within 0.07 dB of the long runs. The margin wrapped as in the steady reader.
     - model_agreement, model_agreement_2mhz and model_agreement_25mhz at every corner.
   * - T4
     - serious
     - The steady bench's tones lie 100 kHz from clock harmonics, and the 100 kHz tone reads 38.5 dB against 50.0 dB from a single tone.
     - Tones at distinct offsets from the harmonics, with five between 20 and 40 MHz; the reader refuses a plan that breaks the rule. The moving of the tones did not mend the 100 kHz tone: the injection's onset and its products with the supply tones did (doc/failures.md). The window opens 2 us after the tones and the injection is 0.25 mV beside them.
     - The 100 kHz tone against the single-tone run, recorded below; steady psr at every corner.
   * - T5
     - serious
     - With the clock stopped, RAIL_OK falls, the gate is held by nothing that sets its level, VOUT drifts to 1.098 V (slow) or 0.869 V (fast), and READY stays high.
     - While RAIL_OK is low an hv PMOS ties VG to VDD and an lv NMOS ties EA_OUT to VREF, so the driver restarts balanced. READY at the pin is the logic's READY and RAIL_OK through sg13g2_and2_1.
     - clock_loss_ready, clock_loss_vout_low and clock_loss_vout_high on the startup bench at every corner; ``make clock-loss`` recorded below.
   * - T6
     - minor
     - The last vdd_ok sample counted against a bit is taken at its strobe edge, so a dip that begins just before a strobe is charged to the next bit.
     - The strobe moves to the bit's 17th clock, so the bit's 20 vdd_ok samples reach two clocks past it. The logic bench's VDD_OK follows its supply 150 ns late while VOUT sags from the supply's fall.
     - logic bench, dips at every bit's strobe (16 of them ended on a wrong code with the strobe in the 19th clock).
   * - T7
     - serious
     - ldo_vdet has no hysteresis and a dipped bit is retried without limit, so a chattering supply can hold the search forever.
     - 16.3 to 16.8 mV of hysteresis from a switch across 0.2 unit of the string. A chatter of one low clock in 20 for 1000 clocks must leave READY low, the code held and no output unknown, and end on the clean code within 140 clocks of its end.
     - supply_detect_falling at every corner and supply_detect_falling_mismatch over 30 samples; the logic bench's periodic chatter cases.
   * - T8
     - minor
     - The power-on reset has no hysteresis and releases near 1.07 V at slow, where its comment said 0.8 to 0.9 V.
     - A long NMOS compares a tap of an rhigh divider with its threshold, with 0.1 V of hysteresis from a switch across the divider's foot. The old reset did not assert at fast at all.
     - por_release, por_reset and por_hysteresis on the por bench at every corner.
   * - T9
     - minor
     - The quiescent current leaves out the trim logic's supply current and does not say so.
     - The flow bench prints the logic's power after the search (OpenSTA on the routed netlist and its extraction, typical Liberty, 10 MHz clock, other inputs held).
     - flow.logic_power_uw and flow.logic_current_ua.
   * - T10
     - minor
     - The steady bench's guard of 0.5 us after the tone onset is under two closed-loop time constants, and its window starts 1 us after the tones.
     - The window starts 2 us after the tones, six time constants at the 0.48 MHz crossover, and the reader refuses less.
     - The run with the window 1 us later, recorded below.

Recorded runs for the third review
----------------------------------

Runs are ``signoff sim`` on 2026-12-25 with the four drawn blocks extracted and the other blocks as schematics, unless a CI run is named. Where a run was made before a later change to the pump or the benches, the change is named.

- T4, the steady bench at tt and 2 mA, run with ngspice from one signoff run folder with one setting changed each time (pump decoupling then damped by 3.2 ohm, a change later taken out; injection 2 mV; window 1 us after the tones). With the new tone plan the 100 kHz tone read 38.81 dB, against 38.54 dB with the old one, so the mixing in the pump was not what moved it. Without the injection it read 48.56 dB and 300 kHz 61.46 dB. With the injection and the 100 kHz supply tone alone, VOUT held 10 to 13 uV in every odd 100 kHz bin. With the window 1 us later (2 us after the tones) the lone tone read 50.57 dB and the empty bins 0.2 to 0.7 uV, and with every tone present the 100 kHz and 300 kHz tones read 46.80 and 41.50 dB at 2 mV of injection, 51.12 and 51.70 dB at 0.5 mV and 50.18 and 55.72 dB at 0.25 mV. The phase margin read 65.53, 65.72 and 65.98 degrees in those three runs. A step of 1 ns read the 98.1 MHz tone 0.13 dB over a 0.5 ns step, and 2 ns 0.6 dB over it, with every other tone within 0.05 dB.
- T4, on the netlists of commit 50e63e1: a single 10 mV supply tone at 100 kHz (sweeps/psr_10khz.sp with its reader at 100 kHz, read from 2 us after the tone) reads 50.10 dB, against 50.13 dB from the steady bench's 100 kHz tone at tt and 2 mA in the CI run of that commit (attempt 3 below) and 50.97 dB from the model. The earlier single-tone run read 50.04 dB on 88d4f89.
- T10, the same bench at tt and 2 mA with the window opened 1 us later than before (4 to 14 us, old injection of 2 mV): least tone 27.821 against 27.811 dB, 10.2 MHz tone unchanged within 0.05 dB, phase margin 65.53 against 65.85 degrees and ripple 0.0940 mV p-p in both. The window stays 2 us after the tones.
- T5, ``make clock-loss`` (sweeps/clock_loss.sp: the core at code 16, clock stopped at 4 us and restored at 30 us), at 2 mA on the netlists of 50e63e1 (455 CPU-s for the three corners) and at 0.2 mA on the tree of the clock-loss holds before the pump's predriver change, where the 2 mA runs gave the same figures within 1 mV and 0.01 us. RAIL_OK fell 2.54, 3.12 and 2.16 us after the last clock edge at tt, slow and fast at 2 mA (2.56, 3.15 and 2.18 us at 0.2 mA), with VAUX at 1.834, 1.883 and 1.826 V. VOUT over the loss was 0.806 to 0.949 V, 0.682 to 0.949 V and 0.946 to 0.986 V at 2 mA, and 0.885 to 0.949 V, 0.744 to 0.949 V and 0.946 to 1.085 V at 0.2 mA (the last over 1.0 V, listed in signoff/pending). After the return VOUT stayed within 0.802 to 0.954, 0.678 to 0.964 and 0.945 to 0.987 V at 2 mA and was back within 10 mV of 0.95 V after 0.91, 2.13 and 0.57 us. The same runs on 88d4f89 reproduced the review's case: at slow VOUT reached 1.105 V and fell to 0.628 V on the return, at fast 0.869 V and 1.062 V. With the gate hold alone, without the EA_OUT hold, VOUT rose to 1.066 V at slow and fell to 0.565 V at fast on the return.
- T6, the logic bench with the strobe back in the 19th clock against the new testbench: 18 failures, 16 of them searches that ended on a wrong code (dips of 1, 8 and 15 clocks at every bit, 16 at bit 0). With the strobe in the 17th: 0 failures over 52,700 checks.
- T7, the vdet bench, 30 mismatch samples at tt and at slow: rising trip mean 1.12462 and 1.12484 V with sigma 1.607 and 1.630 mV (8.3 and 8.1 sigma under the 1.138 V least supply at the pin), falling trip 1.1055 to 1.1119 V and 1.1054 to 1.1120 V. The periodic chatter held READY low and ended on the clean code 136, 94 and 34 clocks after it stopped, started in the wait, at bit 3 and at bit 0.
- T8, the por bench on the old reset: release 0.779, 1.072 V and no reset at fast, where POR_N followed VDD from about 0.1 V. The new reset releases at 0.818, 0.892 and 0.810 V and resets at 0.720, 0.790 and 0.706 V at tt, slow and fast. A scratch run of the kit's sg13g2_dfrbp_1 clocked at 10 MHz held its data down to 0.6 V at slow and 0.5 V at the other corners, the level that the lower limits of the reset rows keep clear of.
- T2, a copy of 50e63e1 patched with tests/faults/trim_search_stuck.patch, so the search keeps code 16 and raises READY, on the trim bench at every corner with its 3 mismatch samples: READY rose in all nine runs at code 16, and the output sat at 0.9428 to 0.9489 V, inside trim_mismatch's 0.94 to 0.96 V, as the review said. trim_code failed at fast sample 3, whose error before trim of -7.06 mV calls for code 19 (-3 codes), and read -1 or -2 codes in the other eight. trim_decisions failed in all nine, with the decisions spelling code 31 against 16 at the pins. The same draws in the unpatched CI run gave code errors of -1 to 1. On the startup bench the patched copy passed function and startup_code (-1, -1 and -2 codes at tt, slow and fast) and failed search_decisions at every corner. So trim_code tells a dead search only where the error before trim passes 2.5 LSB (5.1 mV), which one run of nine did here, and the decisions rows tell it in every run; the fault entry reruns search_decisions_tt.

CI's cost in reference runs
---------------------------

A reference run is the CPU of ``signoff sim signoff/ldo.toml loadstep --corner tt`` alone, on a clean clone of the same commit, on the same machine and day as the CI run, measured with /usr/bin/time. The CI runs are ``bash .ci/run`` on a clean clone of main with an empty HOME, 8 cores and 12 jobs, under /usr/bin/time. Three attempts were made to bring the CI to 40 reference runs:

- Attempt 1, commit c56c918: the steady bench's new tone plan and 0.8 ns step, faults aimed at short rows, trtol 14 in the power-up benches, and the pump's decoupling damped by 3.2 ohm of rsil, which cut the reference run to 68.9 CPU-s. The CI took 99.9 CPU minutes (5922 s user, 72 s system) and 16 min 44 s, 87.0 reference runs, and ended SIGNOFF FAIL, because startup at slow and the bias bench at slow stopped with the timestep too small. Two ngspice runs of an earlier experiment were still running beside it.
- Attempt 2: gear integration at trtol 28 in the power-up benches, without the damping. Four of the 15 power-up decks (9 trim, 3 startup, 3 slow-ramp) stopped with the timestep too small, so it was not taken to CI.
- Attempt 3, commit 50e63e1: the pump without the damping, trtol 14 and a 2 ns step in the power-up benches, the bench clock following the supply ramp, and rshunt in the bias bench. The reference run took 96.4 CPU-s (95.78 s user, 0.63 s system). The CI took 127.3 CPU minutes (7562 s user, 78 s system) and 20 min 57 s, 79.3 reference runs, and exited 0: ldo ends SIGNOFF OPEN with 40 of 40 spec items passed and only the listed-miss fault open, and ldo_slow_ramp, ldo_pass, ldo_ea, ldo_gd and ldo_div end SIGNOFF PASS.

The clean-clone CI of 9b75ff6, whose commits after 50e63e1 change only tests, records and plots, took 126.6 CPU minutes (7524 s user, 75 s system) and 20 min 54 s, 78.8 reference runs of the same 96.4 s, exited 0 with the same verdicts, and left values.csv of every configuration equal to that of 50e63e1.

The clean-clone CI of fb6843e, whose commits after 9b75ff6 change only the flow bench's scripts (same figures), the time-outs and records, ran on 2026-12-25 on the machine of a later session (8 cores, 12 jobs, empty HOME). It took 131.9 CPU minutes (7838 s user, 76 s system) and 21 min 51 s of wall time, and exited 0 with the verdicts of attempt 3: ldo SIGNOFF OPEN with 40 of 40 spec items passed and only the listed-miss fault ff_injection_cap_tenth open (5 of 6 faults caught), ldo_slow_ramp, ldo_pass, ldo_ea, ldo_gd and ldo_div SIGNOFF PASS. Its figures, read from values.csv of each configuration, equal those of the README's tables. The reference run on a clean clone of fb6843e after the CI, with the machine otherwise idle, took 113.1 CPU-s (112.32 s user, 0.75 s system; a second run 112.1), so this CI counts 70.0 reference runs. The per-bench CPU of this run was not sampled; its benches are those of attempt 3, whose table follows.

The clean-clone CI of 420dff3, whose commits after fb6843e change only records, ran on 2026-12-25 on a freshly booted machine of a later session (8 cores, 12 jobs, empty HOME). It took 146.7 CPU minutes (8728 s user, 72 s system) and 24 min 7 s of wall time, and exited 0 with the same verdicts as fb6843e. Every figure of its values.csv files was read against the README's tables, and they agree. On a clean clone of 420dff3 after ``make layout``, with the machine otherwise idle, the reference run took 120.8 CPU-s (120.05 s user, 0.79 s system; a second run 121.0), so this CI counts 72.8 reference runs. The CPU by bench was read from /proc every 3 s while the CI ran, which caught 141.8 of the 146.7 minutes. In minutes, and in reference runs of 120.8 s:

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Runs
     - Count
     - CPU min
     - Reference runs
   * - steady, 3 corners and 3 loads
     - 9
     - 41.1
     - 20.4
   * - trim, 3 corners and 3 mismatch samples
     - 9
     - 28.6
     - 14.2
   * - startup with the clock loss, 3 corners
     - 3
     - 13.2
     - 6.5
   * - startup_slowramp, 3 corners (ldo_slow_ramp)
     - 3
     - 11.5
     - 5.7
   * - loadstep 7.6, comparator 6.8, vdet 4.0, pump 1.3, bias 0.6, por 0.3, pass 0.2
     - 78
     - 20.7
     - 10.3
   * - trim_budget 4.5, noise 3.3, model 3.1
     - 12
     - 10.9
     - 5.4
   * - faults: comparator_inputs_swapped 5.6, trim_search_stuck 3.5, flying_caps_tenth_pump 1.7, ff_injection_cap_on_supply 0.9, ff_injection_cap_tenth 0.9
     - 7
     - 12.6
     - 6.3
   * - layout, flow, logic and unit tests (processes other than the benches' ngspice runs)
     -
     - 3.3
     - 1.6
   * - whole run, /usr/bin/time
     -
     - 146.7
     - 72.8

The three benches that cost the most are steady, trim and startup, as in attempt 3.

CPU of attempt 3 by bench, read from /proc every 3 s while it ran, which catches 121.9 of the 127.3 minutes, in minutes and in reference runs of 96.4 s:

.. list-table::
   :header-rows: 1
   :widths: 40 10 15 15

   * - Runs
     - Count
     - CPU min
     - Reference runs
   * - steady, 3 corners and 3 loads
     - 9
     - 33.9
     - 21.1
   * - trim, 3 corners and 3 mismatch samples
     - 9
     - 27.0
     - 16.8
   * - startup with the clock loss, 3 corners
     - 3
     - 11.8
     - 7.3
   * - startup_slowramp, 3 corners (ldo_slow_ramp)
     - 3
     - 10.5
     - 6.5
   * - loadstep 6.0, comparator 5.1, vdet 2.8, pump 1.1, bias 0.4, por 0.2
     - 75
     - 15.6
     - 9.7
   * - trim_budget 4.0, noise 2.9, model 2.8, flow 0.5, logic
     - 13
     - 10.2
     - 6.3
   * - faults: comparator_inputs_swapped 4.8, trim_search_stuck 3.0, flying_caps_tenth_pump 1.4, ff_injection_cap_tenth 0.9, ff_injection_cap_on_supply 0.8, pass_inner_ties_dropped 0.3
     - 7
     - 11.2
     - 7.0
   * - layout, DRC, LVS, extraction and unit tests, sampled
     -
     - 1.6
     - 1.0
   * - whole run, /usr/bin/time
     -
     - 127.3
     - 79.3

40 is out of reach without dropping rows. The pumped core runs for about 30 us in a startup run with its clock loss, 17 us in a trim run, 14 us in a steady run (8 us at 0.5 mA) and 10 us in a loadstep run, and these runs with the two faults on startup make about 60 of the 79 reference runs. The steady bench alone is 21, with nine runs at a 0.8 ns step and reltol 1e-4 for tones up to 98 MHz (DR6 and T4). The reference run is itself a pumped-core run, so a faster pump (attempt 1) shrinks it as much as the benches, and the small benches (comparator, vdet, the model's block runs), which it does not touch, count for more. On 2 cores of the slower machine of T1 the CPU of attempt 3 scales to about 127 x 2.3 / 2, some 150 minutes, that of fb6843e to about 132 x 2.3 / 2, some 152 minutes, and that of 420dff3 to about 147 x 2.3 / 2, some 169 minutes, all past CI's 120; none of these was run.
