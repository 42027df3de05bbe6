# Trimmed NMOS-pass LDO for a CDR ring VCO (IHP SG13G2)

This IP is a low-dropout regulator that supplies 0.95 V to the ring VCO of a 10 Gb/s CDR. It runs from 1.14 to 1.32 V over -40 to 105 C and carries 0.2 to 2 mA into 200 pF. The pass device is an lv NMOS source follower whose gate sits above the supply, driven by an hv gate driver on an auxiliary rail that a clocked charge pump raises to nearly twice VDD. A PMOS-input folded-cascode error amplifier closes the loop through an rppd divider, and a 5-bit successive-approximation search trims the divider tap once at power-up against the bench reference. Above the loop's bandwidth the pass device's drain carries the supply to the output, so a small inverting stage on VDD (ldo_ff) feeds an inverted copy of the supply into the pass gate and cancels most of that leak. The search starts only once the auxiliary rail is up and VDD has passed 1.124 V, so a slow supply ramp is not trimmed at a low supply. If the clock stops, the rail falls, the gate is tied to VDD and READY drops.

Every block is a hand-written ngspice subcircuit on the kit's devices, the pass device, both amplifiers and the divider are drawn and extracted, and the trim logic is synthesisable SystemVerilog that runs inside the transistor simulation through d_cosim and Icarus.

## Block diagram

```
 VDD ─┬───────────────┬──────────────────────────────┬──────────┐
      │          ┌────┴─────┐ VAUX (2.2 V at tt)      │ drain    │
 CLK ─┼─────────►│ ldo_pump ├──── RC ───┐             │          │
      │          └──────────┘           │        ┌────┴─────┐    │
      │  ┌────────┐  EA_OUT  ┌──────────┴┐  VG   │ ldo_pass │    │ VOUT
 VREF ┼─►│ ldo_ea ├─────────►│  ldo_gd   ├──────►│ lv NMOS  ├────┼──┬──► VCO
      │  └───▲────┘  Cc, Rz  └───────────┘  C_g  └──────────┘    │  │
      │      │ FB                                                │  │
      │  ┌───┴─────┐ FB_SENSE ┌─────────┐ CMP_OUT ┌──────────┐    │  │
      │  │ ldo_div ├─────────►│ ldo_cmp ├────────►│ ldo_trim ├──► READY
      │  │32 taps  │◄─────────┴─────────┴─────────┤  (SAR)   │    │  │
      │  └───▲─────┘         T[4:0], CMP_EN, STROBE└──────────┘    │  │
      │      └── VSENSE ◄─────────────────────────────────────────┼──┘
      │  ┌────────┐  −k·vdd through C_x, R_x into VG
      ├─►│ ldo_ff │────────────────────────────────────► VG
      │  └────────┘
      │  ┌─────────────┐ RAIL_OK, POR_N, VAUX precharge, VG and EA_OUT holds, Vgs clamp
      └─►│ ldo_startup │
         │ ldo_vdet    │ VDD_OK, supply above 1.124 V rising, 1.108 V falling, against VREF
         │ ldo_bias    │ constant-gm currents for the EA, driver, ldo_ff, comparator and detectors
         └─────────────┘
```

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.14 to 1.32 V | main supply |
| VSS | ground | 0 V | |
| VOUT | output | 0.95 V | 0.2 to 2 mA into 200 pF |
| VSENSE | input | 0.95 V | top of the divider, tied to VOUT at the load |
| VREF | input | 0.400 V | reference from the bench, present from power-up |
| CLK | input | VDD CMOS | 10 MHz clock for the pump and the trim logic |
| READY | output | VDD CMOS | high once the trim search ended inside its range, while RAIL_OK is high |

## Results

Figures are from ngspice 45, read from the run folders that `signoff run` left for each configuration in signoff/ in the clean-clone CI run of commit 50e63e1 on 2026-12-25, which is recorded in doc/design_review.rst. Sigmas are the ones that signoff records in build/signoff/ldo/spec/values.csv. ldo_pass, ldo_ea, ldo_gd and ldo_div are drawn, so every whole-regulator bench (startup, trim, startup_slowramp, steady, loadstep) runs their extracted netlists (capacitance only) with the other blocks as schematics. The block benches of comparator, bias, vdet, por and pump run schematics. The slow corner is ss, 1.14 V, -40 C and the fast corner ff, 1.32 V, 105 C, with the matching resistor and capacitor corners. Mismatch runs use the kit's mismatch models with signoff's fixed seeds. Which device gets which draw follows the order of the netlist, so any added device changes the draws of the ones after it.

| Row | Limit | tt | slow | fast | Bench and load |
|---|---|---|---|---|---|
| function, output after trim | 0.94 to 0.96 V | 0.9507 | 0.9513 | 0.9507 | startup, 475 ohm |
| trim_mismatch, 3 samples a corner | 0.94 to 0.96 V | 0.9488 to 0.9523 | 0.9494 to 0.9530 | 0.9490 to 0.9522 | trim |
| pretrim_error (reported) | | -5.0 to -1.9 mV | -4.6 to -1.7 mV | -7.1 to -4.0 mV | trim, 3 samples |
| startup_time after the ramp | at most 25 us | 13.0 | 14.0 | 12.1 | startup |
| pass_vgs, largest | at most 1.2 V | 0.43 | 0.51 | 0.35 | startup |
| quiescent, load and trim logic excluded | at most 250 uA at tt | 135.9 | 104.4 | 197.4 | startup |
| load current | 2.00 mA | 2.001 | 2.003 | 2.002 | startup |
| comparator_offset, sigma at the output | at most 1.5 mV | 1.03 | | | comparator, 30 samples |
| psr, least tone 0.1 to 98.1 MHz | at least 20 dB | 27.8 / 36.3 | 27.2 / 33.6 | 28.9 / 30.4 | steady, 2 / 0.2 mA |
| psr_10mhz (stretch), tone at 10.2 MHz | at least 30 dB | 30.3 / 36.4 | 30.4 / 35.3 | 29.4 / 36.8 | steady, 2 / 0.2 mA |
| phase_margin | at least 50 deg | 66.0 / 63.9 / 62.0 | 65.4 / 64.0 / 62.6 | 65.6 / 62.7 / 60.0 | steady, 2 / 0.5 / 0.2 mA |
| ripple | at most 1 mV p-p | 0.078 / 0.030 | 0.092 / 0.054 | 0.148 / 0.068 | steady, 2 / 0.2 mA |
| load_step undershoot | at most 100 mV | 61.6 | 51.4 | 74.7 | loadstep, 0.5 to 2 mA |
| bias_startup | at most 10 us | 7.9 | 8.3 | 7.4 | bias, with its real loads |
| startup_code, final code less the code that the error before trim calls for (project row) | -2 to 2 codes | 0 | 0 | 0 | startup |
| trim_code, the same under mismatch (project row) | -2 to 2 codes | -1 to 1 | -1 to 1 | 0 to 1 | trim, 3 samples |
| search_decisions and trim_decisions, code at the pins less the code of the decisions (project rows) | 0 | 0 | 0 | 0 | startup, and trim with 3 samples |
| clock_loss_ready, READY low after the last clock edge (project row) | at most 5 us | 2.55 | 3.15 | 2.16 | startup, clock stopped after power-up |
| clock_loss_vout, VOUT over the 5 us after the last clock edge (project rows) | 0.5 to 1.0 V | 0.806 to 0.951 | 0.682 to 0.951 | 0.950 to 0.986 | startup, 2 mA |
| VOUT's peak during power-up (reported) | | 0.966 | 0.967 | 0.964 | startup |
| VAUX with the driver's load (project row) | at least 2.05 V | 2.260 | 2.185 | 2.438 | pump |
| supply_detect, rising trip (project row) | 1.10 to 1.14 V | 1.1242 | 1.1244 | 1.1241 | vdet |
| supply_detect_falling, falling trip (project row) | at least 1.10 V | 1.1077 | 1.1076 | 1.1078 | vdet |
| supply_detect_mismatch, 30 samples (project rows) | 1.10 to 1.14 V rising, at least 1.10 V falling | 1.1218 to 1.1285 rising (sigma 1.61 mV), 1.1055 to 1.1119 falling | | | vdet |
| por_release and por_reset, power-on reset trips (project rows) | 0.70 to 1.05 V and 0.65 to 1.00 V | 0.818 / 0.720 | 0.892 / 0.790 | 0.810 / 0.706 | por |
| slow_ramp_search_supply, VDD when the search starts (project row, signoff/ldo_slow_ramp.toml) | at least 1.10 V | 1.148 | 1.138 | 1.160 | startup_slowramp |
| slow_ramp_function, output after trim (project row, signoff/ldo_slow_ramp.toml) | 0.94 to 0.96 V | 0.9507 | 0.9512 | 0.9490 | startup_slowramp, READY high at all three |

The quiescent current leaves out the trim logic, which runs in Icarus inside the transistor runs and draws nothing there. The flow bench puts its supply current at 17.9 uA (21.5 uW) from VDD after the search, at the typical Liberty (1.2 V, 25 C) with the 10 MHz clock running and every other input held (Logic layout, below).

The drawn blocks each have a configuration of their own, with zero DRC errors, an LVS match and one row on the extracted block alone (same CI run):

| Row (block) | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| pass_gain, gm/gds at 2 mA and 0.19 V (ldo_pass) | at least 10 | 13.5 | 16.0 | 11.0 | pass_gm |
| ea_gain at 10 Hz (ldo_ea) | at least 45 dB | 50.2 | 52.0 | 48.1 | ea_gain (unity gain at 1.53, 1.84 and 1.28 MHz) |
| gd_gm at 1 kHz (ldo_gd) | at least 60 uS | 88.0 | 101.9 | 74.8 | gd_gm |
| div_ratio at code 16 (ldo_div) | 0.4200 to 0.4221 | 0.42100 | 0.42095 | 0.42127 | div_ratio |

Every locked row of the regulator is built and met at every corner, and so is every project row. The two stretch rows are printed and miss: supply rejection at 10 MHz by 0.6 dB at fast and 2 mA, and the noise estimate at every corner (Model, below). Rows and figures that are not met are listed in signoff/pending with their best figure and reason, as is the planted fault that no row catches. The logic bench and reset test print 0 failures and 0 unknown outputs (Trim, below), and the flow's three rows are met (Logic layout, below).

## Model

model/ldo_model.py is the nodal-matrix model of the regulator's small-signal circuit. It stamps the pass device (gm, gmb, gds and its capacitances), the 200 pF load, the divider with its tap switches' capacitive and resistive coupling from VDD, the error amplifier, the gate driver with its Miller C_c and R_z, ldo_ff with C_x, R_x and the blocking capacitor, and VAUX as the doubler's measured gain from VDD behind the pump's filter resistor, and solves the matrix at each frequency for supply rejection, output impedance and the loop gain by a series source at VSENSE, as the steady bench injects. No parameter is typed in. Every run takes them from block simulations at the corner in hand, made by the model itself through the corner's header and netlist (model/blocks.py), on the extracted netlists of the four drawn blocks:

- a transient of the core at code 16 with the pump running from a start near the pumped point, which gives the average VAUX and, later in the same run, 2 mV supply tones at 2.0, 9.9 and 25.33 MHz at 2 mA, read by least squares over 2 to 3.5 us; the 2 MHz tone gives VAUX's gain from the supply
- the core's operating point at 0.2 and 2 mA with the pump replaced by a source at that VAUX, which at 2 mA agrees with the transient's VG within 0.04 mV
- AC runs of each block biased at that point from bench sources, one copy for each driven port, whose port currents give the parameters; each copy driven from the supply takes its bias from its own copy of ldo_bias on that supply, and the gate driver's enable follows the supply
- the pump filter's resistor and capacitors, copied from the netlist under test
- block .noise of the error amplifier, divider, gate driver, ldo_ff and the bias block's outputs (bench `noise`, run at each load)

The amplifier poles, R_z, C_x and R_x are fitted at 4.47 MHz, apart from the three tones, so the model is judged out of sample. The three tones lie 2.0, 0.1 and 4.67 MHz from their nearest clock harmonics, so the pump mixes none onto another. The model bench prints model.psr_err_db, the difference between the model and its own transistor tone at 9.9 MHz and 2 mA (the locked row model_agreement), psr_err_2m_db and psr_err_25m_db at the other two tones (project rows model_agreement_2mhz and model_agreement_25mhz), model.psr_min_db, the least rejection from 1 kHz to 100 MHz at 0.2 and 2 mA (the project row model_psr, at least 20 dB), its rejection at 10 kHz, the output impedance, and the loop's crossover and phase margin. `make psr10k` keeps a long transistor run at 10 kHz on record (doc/design_review.rst).

| Figure (model bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| model_agreement, model against its own tone at 9.9 MHz, 2 mA | at most 3 dB | 0.36 | 0.51 | 0.43 |
| the model at 9.9 MHz / the tone, 2 mA | | 30.29 / 30.65 | 30.49 / 31.00 | 29.18 / 29.61 |
| model_agreement_2mhz, at 2.0 MHz (project row) | at most 3 dB | 0.65 | 0.81 | 0.31 |
| model_agreement_25mhz, at 25.33 MHz (project row) | at most 3 dB | 0.18 | 0.33 | 0.15 |
| model_psr, least from 1 kHz to 100 MHz, 0.2 / 2 mA (project row) | at least 20 dB | 35.82 / 28.11 | 33.04 / 27.61 | 30.05 / 28.72 |
| rejection at 10 kHz, 2 mA (long transistor runs: 46.03 / 47.74 / 40.17) | | 45.96 | 47.67 | 40.12 |
| VAUX's gain from VDD at 2 MHz | | 1.06 | 1.19 | 0.91 |
| phase margin, 0.2 / 2 mA | | 61.8 / 65.8 | 62.5 / 65.4 | 59.4 / 65.0 |
| output impedance at 1 kHz, 0.2 / 2 mA | | 0.256 / 0.044 ohm | 0.265 / 0.047 ohm | 0.247 / 0.043 ohm |
| largest output impedance, 0.2 / 2 mA | | 192 / 32 ohm | 155 / 27 ohm | 241 / 39 ohm |
| trim_budget (project row, trim_budget bench) | at most 10 mV | 8.60 | 8.53 | 8.76 |
| comparator sigma in the budget, 20 copies | | 1.02 mV | 1.00 mV | 1.08 mV |
| noise (stretch), estimate, 10 kHz to 100 MHz, 0.2 / 2 mA | at most 100 uVrms | 136.4 / 133.2 | 112.5 / 110.2 | 164.8 / 159.6 |

These figures come from the model, trim_budget and noise benches of the same CI run, on the extracted drawn blocks. At tt the steady bench's tones and the model agree within 0.84 dB at 2 mA from 100 kHz to 98.1 MHz, and within 1.2 dB at 0.2 mA except at the 300 kHz notch (55.3 against 58.7 dB).

The noise figure is an estimate from block .noise at the pumped bias, combined through the model's transfer functions, because ngspice has no periodic noise analysis and its devices are silent in transient. It runs with ngspice's default sparse solver, since KLU breaks .noise, and it fails unless the divider's rppd segments show thermal noise in the listing. The error amplifier's input noise is the largest share.

The trim error budget is a bench of its own (`trim_budget`, the same command with `trim`). It adds one LSB, the mean offset and three sigma of 20 whole comparator copies under the kit's mismatch models, each with its own bias block and strobed through kit buffers in a search that resolves its trip to 0.1 mV, three sigma of the sense tap's ratio over 20 divider copies, and the load regulation from 0.2 to 2 mA. The project row trim_budget holds it to 10 mV at every corner. The trim bench, which trims the whole regulator under mismatch, is the measured error beside it.

## Trim

The specification's five binary-weighted trim segments are the five binary-weighted levels of the divider's tap tree. The string has 32 equal unit segments between its top and bottom resistors, and a five-level tree of NMOS switches picks one of its 32 taps for FB. Bit 4 picks between taps 16 segments apart, bit 3 between taps 8 apart, and so on down to bit 0, so each bit moves the output by its binary weight (2 mV for bit 0, 32 mV for bit 4) while every weight is a count of the same unit resistor. Built so, the trim is monotonic at every code and its steps match as well as the unit segments do, which five separately sized resistors would not give. FB_SENSE, where the trim comparator reads, sits half a segment below the code-16 tap, so the search's last decision centres the trimmed output on 0.95 V.

The search waits for RAIL_OK and VDD_OK and 32 settling clocks, then decides one bit in 20 clocks, strobing the comparator in the 17th. VOUT starts to fall before the detector answers a dip, so each bit counts VDD_OK over its 20 clocks, which reach two clocks past its strobe, and a bit that saw VDD_OK low is tried again. 16 low clocks in a row, or RAIL_OK falling, start the search again from code 16. A supply whose VDD_OK drops once in every 20 clocks holds the search with READY low, and the search ends within 140 clocks once that stops. READY at the pin is the logic's READY and RAIL_OK through a kit AND gate, so it falls 2.2 to 3.2 us after the clock stops at tt, slow and fast (clock_loss_ready above), and later than 3.2 us at ss, 1.32 V, -40 C (sweeps/clock_loss.toml at slow with VDD at 1.32 V, extracted, 2026-12-26), while the logic's own READY, a flip-flop on the stopped clock, holds.

Every power-up bench (startup, trim and startup_slowramp) prints two checks on the search besides the output. code_error is the final code less the code that the run's own error before trim calls for: 16 less that error in LSBs (2.05 mV), rounded to the nearest code because the half-segment sense tap centres the search. decision_code_error is the code at the pins less the code that the comparator's five decisions spell. The project rows startup_code and trim_code hold the first within 2 codes, and search_decisions holds the second at 0. A search that keeps code 16 and still raises READY passes the output rows, and passes code_error too where the error before trim is under 2.5 LSB, so the decisions row is the one that fails it (fault trim_search_stuck).

The logic is judged in Icarus by the signoff bench `logic` (tools/logic_bench.sh), which builds and runs two testbenches and prints one figure each:

| Testbench | Figure | Content |
|---|---|---|
| bench/ldo_trim_tb.sv | failures | every clock and every final code and READY against a cycle model of the search |
| bench/ldo_trim_reset_tb.sv | unknown_outputs | samples with an unknown output bit, every clock from the release of POR_N to past the search's end |

The first testbench strobes a behavioural comparator whose trip is swept over the 32 codes and past both ends of the range. Its VDD_OK follows the bench's supply 150 ns late, and VOUT sags from the supply's fall, so a dip that starts just before a strobe must repeat the bit. It adds VDD_OK dips of 1, 8, 15 and 16 clocks at every bit's strobe and in the settling wait, RAIL_OK falling in the search, a late supply, resets in the search and VDD_OK chattering near its trip. A periodic chatter (one low clock in 20 for 1000 clocks, from the wait, bit 3 and bit 0) must leave READY low, the code and CMP_EN held and no output unknown, and end on the clean code within 140 clocks. Near the trip the comparator also chatters, answering the two codes beside it from fixed patterns, and the search must then end within one code of the trip. The reset testbench holds POR_N low with the other inputs at x, 0 and 1, the clock held as well so that the asynchronous reset alone must act, and once more at x with the clock running. A warning from iverilog fails the bench, as a missing figure line does.

## Layout

ldo_pass, ldo_ea, ldo_gd and ldo_div are drawn by one gdstk script, layout/ldo_layout.py, one function a block, from the kit's PCells: the pass device as 220 fingers in 10 rows with a substrate tie under every row, the EA's and gate driver's pairs and mirrors interleaved with dummies at the row ends, the divider's unit segments in one row with a dummy at each end, and C_g and C_c as cap_cmim arrays. `make layout` writes the GDS to build/layout/, extracts each block with Magic (capacitance only) and joins the parallel fingers of the extraction (layout/merge.py), so that the whole-regulator benches simulate one pass device as the schematic does. Each block has its own configuration (signoff/ldo_pass.toml and so on) with DRC, LVS, extraction and one row on that block alone. tools/rules.py measures LU.b and the wide-line spacing rules on every drawn GDS and runs in the unit tests. The pictures in doc/ are made by `make pictures`.

![ldo_pass](doc/layout_ldo_pass.png)
![ldo_ea](doc/layout_ldo_ea.png)
![ldo_gd](doc/layout_ldo_gd.png)
![ldo_div](doc/layout_ldo_div.png)

## Logic layout

The trim logic (rtl/ldo_trim.sv, 29 flip-flops and 171 cells once routed) is taken through the machine's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by flow/flow.py, which `make flow` runs and which is the `flow` bench of signoff/ldo.toml. The flow reads flow/config.mk and the constraints in flow/ldo_trim.sdc: the 10 MHz clock on CLK, every other port 20 ns outside the block for setup and 0 ns for hold, and a 5% early and late derate. It repairs timing at the slow and fast corners together. The die is 145 um square and its core 104.6 by 102.1 um, as the power ring needs. Everything the flow writes stays in build/flow.

The script then times the routed netlist (6_final.v) with OpenSTA and the flow's OpenRCX extraction (6_final.spef), one corner loaded in each session: the slow Liberty (1.08 V, 125 C) for setup and recovery, the fast Liberty (1.32 V, -40 C) for hold and removal. The slow Liberty lies below the least supply of 1.14 V. Both sessions use the one nominal extraction that the flow writes. The violation count adds the detailed router's DRC report (5_route_drc.rpt), the antenna check after detailed routing (5_2_route.log) and the items of the platform's KLayout deck (sg13g2_minimal) on 6_final.gds with its global density rules off. Those rules judge the whole chip's fill.

| Row | Limit | Figure |
|---|---|---|
| flow_setup_slack, slow | at least 0 ns | 78.42 ns |
| flow_hold_slack, fast | at least 0 ns | 0.117 ns |
| flow_violations | at most 0 | 0 |

The bench also prints the logic's power after the search (flow.logic_power_uw, 21.5 uW, and flow.logic_current_ua, 17.9 uA from VDD) from OpenSTA's report_power on 6_final.v and 6_final.spef at the typical Liberty (1.2 V, 25 C), with the clock at 10 MHz and every other input held, as after READY. The figures are those of the same CI run. The picture is made by `make flow-picture`.

![ldo_trim](doc/flow_ldo_trim.png)

## Required tool

`signoff` is the project's sign-off. The project writes no check of its own for what it judges. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Also needed: ngspice 45 with its XSPICE code models and Icarus Verilog 13 with its ngspice shim (ivlng), the IHP SG13G2 kit under $PDK_ROOT, Magic and KLayout (with its Python module, at $PYTHON_EXE), OpenROAD-flow-scripts at $FLOW_HOME with openroad, sta and yosys, Python 3 with numpy and gdstk (and matplotlib for `make datasheet`, which CI does not run), and GNU make.

## Commands

The main job, the power-up and trim of the whole regulator at the typical corner, which prints its figures:

    make logic layout && signoff sim signoff/ldo.toml startup --corner tt --samples 0

The tests, which are everything CI runs (the build and layout, `signoff run` on every configuration in signoff/, and the project's own tests):

    make check

Runs kept outside CI: `make crossings` runs each block's shortest bench at the crossings of supply, temperature and passive corners (sweeps/crossings.toml), `make dip` a supply dip during the trim search at the slow corner, `make clock-loss` the core at code 16 with its clock stopped at 4 us and restored at 30 us at every corner (sweeps/clock_loss.toml, 2 mA unless CLOCK_LOSS_ILOAD is given, about 3 CPU minutes a corner), and `make psr10k` the supply rejection at 10 kHz on the extracted core over one 100 us period of the tone (sweeps/psr_10khz.toml, tt and 2 mA unless PSR10K_CORNER or PSR10K_ILOAD is given, about 35 CPU minutes a corner). Their last results are in doc/design_review.rst.

The datasheet, doc/datasheet.md, takes its plots from `make datasheet`, which runs the model, steady, startup, loadstep and noise benches at tt under build/datasheet and draws the PNGs in doc/ with matplotlib (tools/plot_datasheet.py, about 24 CPU minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file: ldo_pass, ldo_ea, ldo_gd, ldo_div (written by tools/gen_div.py), ldo_pump, ldo_bias, ldo_startup, ldo_vdet, ldo_cmp, ldo_ff, then ldo_core and ldo_top |
| model/ | the nodal model (ldo_model.py) and its block runs (blocks.py), run as the model, trim_budget and noise benches |
| rtl/ | the trim search (ldo_trim.sv) and its d_cosim wrapper |
| flow/ | the trim logic's stock OpenROAD flow: configuration, constraints, track and routing scripts, the script that runs it, the OpenSTA scripts that time it and report its power, and the picture renderer |
| bench/ | ngspice decks: startup (with the clock loss of clock_loss.inc), trim, startup_slowramp (sharing power_up.inc and startup_measure.inc), steady, loadstep, comparator, bias, vdet, por, pump, the block benches of the drawn cells (pass_gm, ea_gain, gd_gm, div_ratio) and the core's AC design aid (core_ac), and the trim logic's two Icarus testbenches |
| layout/ | the layout script, the finger merge of the extraction and the picture renderer |
| sweeps/ | configurations and decks run outside CI: crossings, the supply dip, the clock loss and return, the supply rejection at 10 kHz, the AC design aid |
| tools/ | gm/ID tables (gmid.py), the divider generator, the tone analysis of the steady bench and of the 10 kHz run (psr_tone.py), the layout rule script, the logic bench's command (logic_bench.sh) and the datasheet plots (plot_datasheet.py) |
| tests/ | unit tests, their inputs in cases/, and the planted faults in faults/ |
| signoff/ | the locked limits, the configurations (the regulator's, the slow-ramp rows' and one for each drawn block) and the pending list |
| doc/ | design review, failure notes, wire-load estimates and the layout pictures, the trim logic's among them |
