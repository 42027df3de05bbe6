# Estimated wire loads

The drawn blocks (ldo_pass, ldo_ea, ldo_gd and ldo_div) are simulated from their extracted layouts and carry no estimated loads. Every other schematic carries its routing as plain capacitors named Cw_* on the nets that run between device groups or to a block's edge, and so do ldo_core and ldo_top for the nets between blocks.

We estimate each one from a floorplan sketch of the block:

- 0.1 fF for each um of route on Metal2 or Metal3 over substrate, at the minimum width.
- 1 fF for each via stack from a device up to the routing layer.
- The bottom plate of a cap_cmim, which the kit's model leaves out, at about 2% of the capacitor where the plate swings (the pump's plate drivers).

The longest estimated routes are the pump's plate nets (0.3 pF with the bottom plates) and the nets between blocks in ldo_core and ldo_top (10 to 40 fF). In ldo_top each logic input passes through a kit buffer, and the logic's pins are placed on the buffer outputs as their Liberty capacitance at typical, because the d_cosim bridges draw no current. The extraction of the drawn blocks gives 169 to 380 fF of wiring each (Magic, capacitance only).
