# LDO for a CDR ring VCO, IHP SG13G2: datasheet

This regulator supplies 0.95 V to the ring VCO of a 10 Gb/s CDR from a 1.14 to 1.32 V supply. It carries 0.2 to 2 mA into 200 pF of cap_cmim and holds at least 20 dB of supply rejection out to 100 MHz. The pass device is an lv NMOS source follower whose gate sits above the supply, so the drain sees VDD only through the device's own output conductance. A charge pump clocked at 10 MHz from the host raises an auxiliary rail (VAUX) to about 2.2 V for the hv gate driver. An inverting stage on VDD (ldo_ff) injects a scaled, inverted copy of the supply into the pass gate and cancels most of the drain's leak above the loop bandwidth. At power-up a 5-bit successive-approximation search trims the divider against the host's reference and then raises READY.

## Block diagram

```
 VDD ──┬──────────────┬──────────────────────────┬──────────┐
       │         ┌────┴─────┐  VAUX ≈ 2·VDD      │ drain    │
 CLK ──┼────────►│ ldo_pump │──RC──┐             │          │
       │         └──────────┘      │       ┌─────┴────┐     │
       │   ┌────────┐ EA_OUT ┌─────┴──┐ VG │ ldo_pass │ VOUT│
 VREF ─┼──►│ ldo_ea ├───────►│ ldo_gd ├───►│  lv NMOS ├──┬──┼──► VCO, 200 pF
       │   └───▲────┘ Cc, Rz └────────┘ C_g└──────────┘  │  │
       │       │ FB                                      │  │
       │   ┌───┴──────┐ FB_SENSE ┌─────────┐ ┌──────────┐│  │
       │   │ ldo_div  ├─────────►│ ldo_cmp ├►│ ldo_trim ├┼──┼──► READY
       │   │ 32 taps  │◄─ T[4:0] ┴─────────┴─┤  (SAR)   ││  │
       │   └───▲──────┘                      └──────────┘│  │
       │       └──── VSENSE ◄────────────────────────────┘  │
       │   ┌────────┐  −k·vdd through C_x and R_x           │
       ├──►│ ldo_ff ├──────────────────────────────► VG     │
       │   └────────┘                                       │
       │   ┌─────────────┐  RAIL_OK, POR_N, VAUX precharge, VG and EA_OUT holds, Vgs clamp
       └──►│ ldo_startup │
           │ ldo_vdet    │  VDD_OK above 1.124 V rising, 1.108 V falling
           │ ldo_bias    │  constant-gm currents
           └─────────────┘
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.14 to 1.32 V | main supply |
| VSS | ground | 0 V | |
| VOUT | output | 0.95 V | 0.2 to 2 mA, with 200 pF of cap_cmim at the load |
| VSENSE | input | 0.95 V | top of the divider, tied to VOUT at the load |
| VREF | input | 0.400 V | reference from the host, through at most 1 kohm, present from power-up |
| CLK | input | VDD CMOS | 10 MHz, running from power-up, 0.2 ns edges, high level on VDD |
| READY | output | VDD CMOS | asserted once the trim search has ended inside its range, and low while RAIL_OK is low (within 3.2 us of the clock stopping at tt, slow and fast, later at ss, 1.32 V, -40 C) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.14 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Load current | 0.2 | | 2 | mA |
| Load capacitance (cap_cmim) | | 200 | | pF |
| Supply ramp at power-up | | 10 | | us |
| Supply source impedance in the benches | | 1 ohm, 1 nH | | |

The regulator needs the following, and behaves as below outside them:

- A load of at least 0.2 mA. Below it the output pole, set by the load's conductance and the 200 pF, falls towards the loop's crossover near 0.5 MHz. The phase margin is shown down to 0.2 mA only, where it is 60 degrees at fast.
- VREF settled at 0.400 V before VDD passes 1.124 V. The search compares the output with VREF once VDD_OK rises, so an error in VREF then is trimmed into the output and stays there.
- CLK running. If it stops, VAUX droops and RAIL_OK falls 2.2 to 3.2 us after the last edge at tt, slow and fast (`make clock-loss`, extracted, 2026-12-25), and later than 3.2 us at ss, 1.32 V, -40 C, where VAUX stands highest above VDD (sweeps/clock_loss.toml at slow with VDD at 1.32 V, extracted, 2026-12-26). The driver is then off, VG is tied to VDD and EA_OUT to VREF, so VOUT holds at VDD less one gate-source voltage (0.68 to 0.99 V at 2 mA, up to 1.085 V at fast and 0.2 mA) and READY is low. When the clock returns the loop restarts as at power-up, and READY returns with RAIL_OK, 0.25 to 0.43 us later, while VOUT is back within 10 mV only 0.6 to 2.1 us after the return.
- A supply that rises to at least 1.124 V once. A supply that drops VDD_OK once in every 20 clocks holds the search with READY low, and the search ends within 140 clocks once that stops.


## Electrical characteristics

Min and max are the least and largest figure over the three corners (tt: 1.2 V, 27 C; slow: ss, 1.14 V, -40 C; fast: ff, 1.32 V, 105 C, with the matching resistor and capacitor corners), and typ is tt. The source says what was simulated: extracted means the four drawn blocks as extracted (capacitance only) with the other blocks as schematics, and model means the Python model from block runs at that corner. Every figure is read from the run folders of the clean-clone CI run of commit 50e63e1 on 2026-12-25 (doc/design_review.rst), except the rejection at 10 kHz, which comes from `make psr10k` (2026-12-25, recorded there on an earlier tree of the same netlists but for the pump's predriver), and the logic's current, which comes from the flow bench of the same CI run.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Output voltage after trim | 2 mA, nominal | 0.9507 | 0.9507 | 0.9513 | V | extracted | startup |
| Output voltage after trim | 3 mismatch samples a corner | 0.9488 | | 0.9530 | V | extracted | trim |
| Error before trim | 3 mismatch samples a corner | -7.1 | | -1.7 | mV | extracted | trim |
| Search error, final code less the code that the error before trim calls for | nominal and 3 mismatch samples a corner | -1 | 0 | 1 | codes | extracted | startup, trim |
| Trim step (one LSB) | code 16 | 2.06 | 2.07 | 2.08 | mV | transistor copies | trim_budget |
| Trim error budget | LSB, comparator mean and 3 sigma, sense tap 3 sigma, load regulation | 8.53 | 8.60 | 8.76 | mV | transistor copies | trim_budget |
| Comparator offset, sigma at the output | 30 mismatch samples, tt | | 1.03 | | mV | schematic | comparator |
| Start-up time after the ramp's end | 10 us ramp, 2 mA | 12.1 | 13.0 | 14.0 | us | extracted | startup |
| Output peak during power-up | 10 us ramp, 2 mA | 0.964 | 0.966 | 0.967 | V | extracted | startup |
| Largest pass gate-source voltage | power-up and trim | 0.35 | 0.43 | 0.51 | V | extracted | startup |
| Quiescent current, load and trim logic excluded | | 104.4 | 135.9 | 197.4 | uA | extracted | startup |
| Trim logic supply current | after READY, 10 MHz, typical Liberty | | 17.9 | | uA | routed netlist | flow |
| Supply rejection, least tone 0.1 to 98.1 MHz | 2 mA | 27.2 | 27.8 | 28.9 | dB | extracted | steady |
| Supply rejection, least tone 0.1 to 98.1 MHz | 0.2 mA | 30.4 | 36.3 | 36.3 | dB | extracted | steady |
| Supply rejection at 10.2 MHz | 2 mA | 29.4 | 30.3 | 30.4 | dB | extracted | steady |
| Supply rejection, least from 1 kHz to 100 MHz | 2 mA | 27.6 | 28.1 | 28.7 | dB | model | model |
| Supply rejection, least from 1 kHz to 100 MHz | 0.2 mA | 30.1 | 35.8 | 35.8 | dB | model | model |
| Supply rejection at 10 kHz | 2 mA | 40.2 | 46.0 | 47.7 | dB | extracted | psr_10khz, outside CI |
| Phase margin | 0.2, 0.5 and 2 mA | 60.0 | 62.0 to 66.0 | 66.0 | deg | extracted | steady |
| Loop crossover | 2 mA | 0.37 | 0.47 | 0.59 | MHz | extracted | steady |
| Load step undershoot | 0.5 to 2 mA in 1 ns | 51.4 | 61.6 | 74.7 | mV | extracted | loadstep |
| Pump ripple at the output, p-p | 2 mA | 0.078 | 0.078 | 0.148 | mV | extracted | steady |
| Pump ripple at the output, p-p | 0.2 mA | 0.030 | 0.030 | 0.068 | mV | extracted | steady |
| Output impedance at 1 kHz | 2 mA | 0.043 | 0.044 | 0.047 | ohm | model | model |
| Output impedance, largest | 2 mA / 0.2 mA | 27 / 155 | 32 / 192 | 39 / 241 | ohm | model | model |
| Output noise, 10 kHz to 100 MHz, estimate | 0.2 and 2 mA | 110.2 | 133.2 to 136.4 | 164.8 | uVrms | model and block .noise | noise |
| READY low after the clock stops | from the last clock edge | 2.16 | 2.55 | 3.15 | us | extracted | startup |
| Output over 5 us without the clock | 2 mA | 0.682 | 0.806 to 0.951 | 0.986 | V | extracted | startup |
| VAUX with the gate driver's load | | 2.185 | 2.260 | 2.438 | V | schematic | pump |
| Supply detector, rising / falling trip | | 1.1241 / 1.1076 | 1.1242 / 1.1077 | 1.1244 / 1.1078 | V | schematic | vdet |
| Supply detector under mismatch, rising / falling | 30 samples, tt | 1.1218 / 1.1055 | | 1.1285 / 1.1119 | V | schematic | vdet |
| Power-on reset, release / reset | | 0.810 / 0.706 | 0.818 / 0.720 | 0.892 / 0.790 | V | schematic | por |
| Bias start-up, 90% of the settled current | 10 us ramp | 7.4 | 7.9 | 8.3 | us | schematic | bias |

## Start-up and trim

![Power-up](datasheet_power_up.png)

VDD ramps in 10 us. The start-up block precharges VAUX and ties the pass gate to VDD, so VOUT follows the supply at one gate-source voltage below it with the loop off. The pump lifts VAUX, RAIL_OK rises once VAUX is 0.8 V above VDD, and the loop regulates VOUT at code 16. The trim logic waits 32 clocks with RAIL_OK and VDD_OK both high and then decides one bit every 20 clocks, MSB first, with the comparator strobed in the 17th. A higher code raises VOUT by one LSB (about 2 mV) and the codes span -32 to +30 mV around code 16. A bit whose 20 clocks, which reach two clocks past its strobe, saw VDD_OK low is tried again. RAIL_OK falling, or VDD_OK low for 16 clocks in a row, restarts the search from code 16. After the fifth bit the comparator is switched off and READY is asserted, unless the code ended at 0 or 31. VOUT peaks at 0.966, 0.967 and 0.964 V at tt, slow and fast while the loop takes over (startup bench, 2 mA). The plot is the startup bench at tt with the 2 mA load. The same run then stops the clock: RAIL_OK and READY fall and VOUT settles at VDD less one gate-source voltage (0.806 V at tt).

## Supply rejection and loop

![Supply rejection](datasheet_psr.png)

The curves are the model at tt, and the points are the steady bench's transistor tones and the model bench's own tones at 2.0, 9.9 and 25.33 MHz. The steady bench's tones lie at distinct distances from the clock's harmonics, so the pump mixes none onto another, and its window opens 2 us after the tones start. At 2 mA the tones and the model agree within 0.84 dB from 100 kHz to 98.1 MHz, and at 0.2 mA within 1.2 dB except at the 300 kHz notch. A single 100 kHz tone reads within 0.2 dB of the steady bench there, and a long run at 10 kHz within 0.07 dB of the model. At 2 mA the least rejection lies between 20 and 40 MHz, where the feed-forward's injection lags the drain's leak.

![Loop gain](datasheet_loop.png)

The loop crosses over near 0.5 MHz with 59 to 66 degrees of phase margin. The points are the steady bench's injection tones at VSENSE.

## Load step

![Load step](datasheet_load_step.png)

A 0.5 to 2 mA step with 1 ns edges is answered by the pass device within the load capacitor's time constant, before the loop moves. The plot is the loadstep bench at tt.

## Noise

![Noise](datasheet_noise.png)

The output noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each block's .noise is run at the pumped operating point and combined through the model's transfer functions. The error amplifier's input noise, flicker noise below 1 MHz, is the largest share. A feed-forward capacitor across the divider's top resistor would lower it above the loop bandwidth, and is not fitted.

## Layout

ldo_pass, ldo_ea, ldo_gd and ldo_div are drawn from the kit's PCells by layout/ldo_layout.py. Each has zero DRC errors and an LVS match in its own sign-off configuration. The other blocks are schematics.

| Block | Width (um) | Height (um) | Contents |
|---|---|---|---|
| ldo_pass | 23.6 | 72.0 | 220 fingers of 5 um in 10 rows, a substrate tie under every row |
| ldo_ea | 46.9 | 54.1 | folded cascode, interleaved pairs and mirrors with dummies |
| ldo_gd | 215.5 | 93.0 | gate driver with C_c (5.5 pF) and C_g (10 pF) as cap_cmim arrays |
| ldo_div | 196.8 | 41.6 | rppd string and the five-level tap tree |

![ldo_pass](layout_ldo_pass.png)
![ldo_ea](layout_ldo_ea.png)
![ldo_gd](layout_ldo_gd.png)
![ldo_div](layout_ldo_div.png)

The trim logic (29 flip-flops, 171 cells) goes through the stock OpenROAD flow for ihp-sg13g2 in a 145 um square die, with 78.4 ns of setup slack at the slow corner and 0.117 ns of hold slack at the fast corner under a 5% derate, and no routing or DRC violation (the chip's density rules are left to its fill).

![ldo_trim](flow_ldo_trim.png)

The plots are generated by tools/plot_datasheet.py (`make datasheet`) from its own runs at tt, last on commit 8777d26 (2026-12-25), and the layout pictures by `make pictures` and `make flow-picture`.
