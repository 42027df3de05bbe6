Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported eight faults, each with its failing case. The table keeps each fault, its severity, what the design does about it and the run or test that covers it. Figures are schematic simulations in ngspice 45 and name their bench and corner.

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
     - Every figure of the whole regulator comes from a transient with the pump running. The steady bench takes a 2 us quiet window for the ripple, then supply tones and a series injection at VSENSE on a 100 kHz grid, read over ten whole periods.
     - steady prints vaux_min_v and rail_ok_min_v over its window (tt, 2 mA: 2.253 V and 1.171 V). Recorded run below: 2 and 5 mV tones.
   * - DR2
     - blocker at slow
     - The doubler's recharge NMOS with its body at VSS sees 1.14 V of source-body bias at ss, -40 C, VAUX falls under load, and rail_ok at VDD + 0.5 V still rises.
     - Both recharge NMOS sit in one isolated p-well (isolbox) tied to VDD. rail_ok trips at VAUX - VDD of 0.80 V at tt (0.91 V slow, 0.67 V fast) with about 0.13 V of hysteresis. The search restarts if rail_ok falls, and READY stays low at codes 0 and 31.
     - pump bench, VAUX 2.186 V at slow with the driver's load (project row pump_vaux). startup at slow below. Planted fault flying_caps_tenth.
   * - DR3
     - serious
     - At ff, 105 C and 0.2 mA a 0.8 MHz crossover with a slow gate pole leaves 41 to 50 degrees.
     - Cc = 5.5 pF puts the crossover at 0.38 to 0.60 MHz. The gate driver draws 17.5 uA at tt from ldo_bias (27 uA at fast, where the bias currents rise by half). C_g = 10 pF gives C_VG of about 14 pF against 0.47 pF of pass C_gd, a ratio of 1/30.
     - steady phase margin at 0.2, 0.5 and 2 mA: 62.5, 65.0 and 66.5 deg at tt, 63.2, 64.9 and 66.0 at slow, 60.2, 63.6 and 65.8 at fast.
   * - DR4
     - serious
     - The planned pass sizes run at IC 1.1 to 4.8 at 2 mA, where Vdsat crowds the 0.19 V of dropout and gm/gds falls.
     - L = 0.5 um and W = 1100 um (220 fingers) put IC near 1 at 2 mA and 105 C, with Vdsat 0.16 V at tt_hot. The kit's models give gm/gds of only 11 to 16 there, not 20, so supply rejection above the loop bandwidth is about 19 to 20 dB (open, in signoff/pending).
     - loadstep undershoot 76 mV at fast. steady psr 19.1 dB at fast, 2 mA.
   * - DR5
     - serious
     - The locked rows imply 185 to 280 CPU minutes.
     - One steady bench serves supply rejection, phase margin and ripple. Core benches start from an operating point solved with VAUX held at 2.2 V. The startup bench ends at 36 us and sets xtrtol, because the XSPICE logic otherwise cuts trtol to 1.
     - Recorded runs below.
   * - DR6
     - serious
     - At the default reltol of 1e-3 the error on VOUT is as large as the ripple limit, and a 10 MHz tone beats with the clock.
     - The steady deck runs at reltol 1e-4 and vntol 1e-7. The 10 MHz point is a 9.9 MHz tone, and no tone sits on a pump harmonic.
     - Recorded run below: reltol 1e-4 and 1e-5.
   * - DR7
     - minor
     - Minimum-length tap switches near threshold at 0.4 V put the tap pole at 6 to 16 MHz and cost phase.
     - Tap switches are lv NMOS of 2/0.5 um, the string is 54.9 kohm, and the comparator hangs on the fixed code-16 tap.
     - steady phase margin at slow: 63.2 deg at 0.2 mA, 66.0 at 2 mA.
   * - DR8
     - minor
     - A 475 ohm rppd load draws 1.84 mA at slow and 2.19 mA at fast.
     - The startup bench's 475 ohm is an ideal bench resistor standing for the VCO.
     - startup prints iload_ma: 1.997 mA at tt, 1.998 at slow, 1.997 at fast (CI run of 521462b).

Recorded runs
-------------

- DR5, first startup run: ``signoff sim`` on bench/startup.sp at tt, one core, 15 min 51 s of wall time. In that run the pump never got 0.8 V above VDD (see doc/failures.md). With xtrtol = 7 the same deck took 7 min 40 s, and after the fixes a startup run takes about 6 min a corner (three corners in 6 min 12 s on three cores).
- DR2, startup at slow, nominal (the CI run of 521462b below; an earlier ``signoff sim`` before the supply detector gave the same figures except 0.666 V of headroom): VAUX 2.184 V, least VAUX - VG after rail_ok 0.665 V, the five SAR decisions 0, 1, 1, 1, 1 (code 16, READY high), VOUT 0.9492 V after trim.
- DR1, steady at tt and 2 mA, supply tones of 2 and 5 mV (deck built outside signoff with the same models): 20.81 and 20.82 dB at 1.1 MHz, 19.57 and 19.58 dB at 9.9 MHz, and a phase margin of 66.52 and 66.47 degrees.
- DR6, steady at tt and 2 mA, reltol 1e-4 and 1e-5 (same decks): ripple 0.0941 and 0.0943 mV p-p, 19.575 and 19.579 dB at 9.9 MHz, phase margin 66.52 degrees in both. The 1e-4 run took 7 min 35 s and the 1e-5 run 15 min 32 s on one core.
- DR5, one whole ``bash .ci/run`` in a clean clone of main on 2026-12-24 (8 cores, ``signoff run`` with 12 jobs): 35 min 16 s of wall time and 217 CPU minutes, ending SIGNOFF OPEN. The spec check took 26 min. Of that, the nine steady runs took the most (8 to 12 min each, 13 min as a group), then the twelve startup runs (8 to 9 min each, 10 min as a group). The faults check took 9 min, most of it two startup reruns. An earlier run of the working tree with 6 jobs took 49 min. The run held to two cores was not made.
- DR5, ``bash .ci/run`` in a clean clone of main at 521462b on 2026-12-24, after the supply detector and the slow-ramp bench were added (8 cores, 12 jobs): 42 min 14 s of wall time, ending SIGNOFF OPEN with exit code 0. The spec check took 32 min: the twelve startup runs 10 to 12 min each (12 min as a group), the nine steady runs 11 to 14 min each (14 min as a group), and the three startup_slowramp runs 13 to 14 min each, which started 18 min into the check and ended last. The faults check took 10 min. CPU minutes were not summed for this run.

Second review
-------------

A second reading of the plan and the specification reported further cases without simulating them. Each case was run on the shortest bench that could show it, and each one that held is kept below with its fix and the rows that now cover it.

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
