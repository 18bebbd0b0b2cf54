# Drawing the core by hand

The core was redrawn from explicit scripts, one a leaf. These are the failures met on
the way, each found by signoff's DRC and LVS of the leaf alone (`signoff run` of a
scratch analog configuration with `--only drc,lvs`) or of the core.

**Generated cells read at the wrong scale.** Magic writes a generated cell's .mag in
lambda (10 nm) unless it carries a `magscale 1 2` line, and then in 5 nm. The procedure
that returns a device's terminals read every file in 5 nm, so short devices came back
with their columns at half their positions. `layout::read_mag` now honours the magscale
line.

**Vias that vanished.** Magic draws a contact at its full size, cut and enclosure
together (0.26 um for via1, 0.28 um for via2, 0.32 um for via3). Vias painted at the bare
cut size (0.15 um) extracted as nothing, and every source and drain column came out as
a net of its own. `layout::via` now paints Magic's sizes.

**Short fingers stagger their gate contacts.** Below about L = 0.5 um the generator puts
the gate contacts of alternate fingers above and below the device, so no column can be
extended past the fingers. Sources and drains are joined by metal2 straps across the
fingers, and the gate rows above and below by `layout::gates`.

**Dummy MIM units chained in metal3.** A metal3 wire must keep 1.34 um from another
unit's capacitor, which the 2 um gaps of the Miller array cannot give. The dummies are
chained in metal4 instead, each with its plates joined by its own contact strip, and
the active units' out connection crosses the dummy ring on metal5.

**Taps too far from tall PMOS fingers.** Fingers of 20 um and more left p diffusion
more than 15 um from the nearest n tap (latch-up rule LU.3). The output stage's ring
runs its top side along the tops of the fingers, and Boost B has a tap strip between its
rows.

**nx1 and nx2 unequal.** nx2 carries Boost A's input wiring and longer branches to mirror
N inside the summing stage, and extracted 41.3 fF against 37.7 fF for nx1 once the
dummy stub on nx2 was removed. Two metal4 fingers beside nx1's stub to the bottom edge
bring nx1 to 40.0 fF, within 3.3% (`signoff extract signoff/zaro.toml zaro_core`).

**Narrow fingers that LVS accepts.** LVS merges parallel fingers before it compares
sizes, which is how the previous core drew summing M4 as 12 fingers of 2 um and put it in
triode at ff_hot. Each leaf script now writes the list of devices it drew
(`build/layout/<cell>.devices`), and `tests/test_devices.py` compares the finger width,
length and finger count of each with the schematic.
