# Estimated wire loads

No block is drawn yet, so every schematic carries its routing as plain capacitors named Cw_* on the nets that run between device groups or to a block's edge. They are removed from a block once its layout is extracted.

We estimate each one from a floorplan sketch of the block:

- 0.1 fF for each um of route on Metal2 or Metal3 over substrate, at the minimum width.
- 1 fF for each via stack from a device up to the routing layer.
- The bottom plate of a cap_cmim, which the kit's model leaves out, at about 2% of the capacitor where the plate swings (the pump's plate drivers).

The longest routes are the pass device's gate and source straps (about 200 um, 40 and 60 fF), the pump's plate nets (0.3 pF with the bottom plates), and the nets between blocks in ldo_core and ldo_top (10 to 40 fF). The logic's input pins in ldo_top are loaded with their Liberty capacitance at typical, because the d_cosim bridges draw no current.
