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
       │   ┌─────────────┐  RAIL_OK, POR_N, VAUX precharge, VG hold, Vgs clamp
       └──►│ ldo_startup │
           │ ldo_vdet    │  VDD_OK above 1.12 V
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
| CLK | input | VDD CMOS | 10 MHz, running from power-up, 0.2 ns edges |
| READY | output | VDD CMOS | asserted once the trim search has ended inside its range |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.14 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Load current | 0.2 | | 2 | mA |
| Load capacitance (cap_cmim) | | 200 | | pF |
| Supply ramp at power-up | | 10 | | us |
| Supply source impedance in the benches | | 1 ohm, 1 nH | | |

## Electrical characteristics

Min and max are the least and largest figure over the three corners (tt: 1.2 V, 27 C; slow: ss, 1.14 V, -40 C; fast: ff, 1.32 V, 105 C, with the matching resistor and capacitor corners), and typ is tt. The source says what was simulated: extracted means the four drawn blocks as extracted (capacitance only) with the other blocks as schematics, and model means the Python model from block runs at that corner. Every figure is read from the run folders of the clean-clone CI run of commit fadbe2a on 2026-12-25 (doc/design_review.rst), except the rejection at 10 kHz, which comes from `make psr10k` on the same netlists (2026-12-25, also recorded there).

| Parameter | Condition | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Output voltage after trim | 2 mA, nominal | 0.9507 | 0.9507 | 0.9513 | V | extracted | startup |
| Output voltage after trim | 3 mismatch samples a corner | 0.9497 | | 0.9516 | V | extracted | trim |
| Error before trim | 3 mismatch samples a corner | -10.4 | | 0.5 | mV | extracted | trim |
| Trim step (one LSB) | code 16 to 17 | 2.06 | 2.08 | 2.08 | mV | model | model |
| Trim error budget | LSB, 3 sigma of comparator and sense tap, load regulation | 8.28 | 8.29 | 8.36 | mV | model | model |
| Comparator offset, sigma at the output | 30 mismatch samples, tt | | 1.03 | | mV | schematic | comparator |
| Start-up time after the ramp's end | 10 us ramp, 2 mA | 12.0 | 13.0 | 13.9 | us | extracted | startup |
| Largest pass gate-source voltage | power-up and trim | 0.38 | 0.44 | 0.51 | V | extracted | startup |
| Quiescent current, load excluded | | 109.9 | 139.6 | 193.6 | uA | extracted | startup |
| Supply rejection, least tone 0.1 to 99.9 MHz | 2 mA | 28.0 | 28.4 | 29.1 | dB | extracted | steady |
| Supply rejection, least tone 0.1 to 99.9 MHz | 0.2 mA | 29.8 | 34.5 | 34.5 | dB | extracted | steady |
| Supply rejection at 9.9 MHz | 2 mA | 29.5 | 30.5 | 30.6 | dB | extracted | steady |
| Supply rejection, least from 1 kHz to 100 MHz | 2 mA | 27.2 | 27.7 | 28.2 | dB | model | model |
| Supply rejection, least from 1 kHz to 100 MHz | 0.2 mA | 30.5 | 35.7 | 35.7 | dB | model | model |
| Supply rejection at 10 kHz | 2 mA | 40.2 | 46.0 | 47.7 | dB | extracted | psr_10khz, outside CI |
| Phase margin | 0.2, 0.5 and 2 mA | 59.4 | 61.9 to 65.9 | 65.9 | deg | extracted | steady |
| Loop crossover | 2 mA | 0.38 | 0.48 | 0.60 | MHz | model | model |
| Load step undershoot | 0.5 to 2 mA in 1 ns | 51.4 | 61.6 | 74.7 | mV | extracted | loadstep |
| Pump ripple at the output, p-p | 2 mA | 0.094 | 0.094 | 0.148 | mV | extracted | steady |
| Pump ripple at the output, p-p | 0.2 mA | 0.037 | 0.037 | 0.075 | mV | extracted | steady |
| Output impedance at 1 kHz | 2 mA | 0.043 | 0.044 | 0.047 | ohm | model | model |
| Output impedance, largest | 2 mA / 0.2 mA | 27 / 155 | 32 / 192 | 39 / 241 | ohm | model | model |
| Output noise, 10 kHz to 100 MHz, estimate | 0.2 and 2 mA | 110.2 | 133.2 to 136.4 | 164.8 | uVrms | model and block .noise | noise |
| VAUX with the gate driver's load | | 2.186 | 2.261 | 2.439 | V | schematic | pump |
| Supply detector, rising trip | | 1.1191 | 1.1192 | 1.1194 | V | schematic | vdet |
| Supply detector, rising trip under mismatch | 30 samples, tt | 1.1149 | | 1.1241 | V | schematic | vdet |
| Bias start-up, 90% of the settled current | 10 us ramp | 7.4 | 7.9 | 8.3 | us | schematic | bias |

## Start-up and trim

![Power-up](datasheet_power_up.png)

VDD ramps in 10 us. The start-up block precharges VAUX and holds the pass gate, so VOUT follows the supply at one gate-source voltage below it with the loop off. The pump lifts VAUX, RAIL_OK rises once VAUX is 0.8 V above VDD, and the loop regulates VOUT at code 16. The trim logic waits 32 clocks with RAIL_OK and VDD_OK both high and then decides one bit every 20 clocks, MSB first, with the comparator strobed in the 19th. A higher code raises VOUT by one LSB (about 2 mV) and the codes span -32 to +30 mV around code 16. A bit whose 20 clocks saw VDD_OK low is tried again. RAIL_OK falling, or VDD_OK low for 16 clocks in a row, restarts the search from code 16. After the fifth bit the comparator is switched off and READY is asserted, unless the code ended at 0 or 31. The plot is the startup bench at tt with the 2 mA load.

## Supply rejection and loop

![Supply rejection](datasheet_psr.png)

The curves are the model at tt, and the points are the steady bench's transistor tones and the model bench's own tone at 9.9 MHz. Above 1.5 MHz the two agree within 1.2 dB at 2 mA. Below 1 MHz the steady bench's tones read low because the pump mixes its high tones down onto that part of the grid, and single-tone runs agree with the model there (46.0 dB at 10 kHz and 50.0 dB at 100 kHz at tt and 2 mA). At 2 mA the least rejection lies between 15 and 32 MHz, where the feed-forward's injection lags the drain's leak.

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

The trim logic (29 flip-flops, 189 cells) goes through the stock OpenROAD flow for ihp-sg13g2 in a 145 um square die, with 78.2 ns of setup slack at the slow corner and 0.123 ns of hold slack at the fast corner under a 5% derate, and no routing or DRC violation (the chip's density rules are left to its fill).

![ldo_trim](flow_ldo_trim.png)

The plots are generated by tools/plot_datasheet.py (`make datasheet`) from its own runs at tt, last on commit fadbe2a (2026-12-25), and the layout pictures by `make pictures` and `make flow-picture`.
