# Mirror mismatch over the offset budget

The first mismatch run at ss_cold gave 3-sigma offsets of 8.4 mV at 0.15 V and 7.5 mV at
mid-rail and VDD-0.15 V, against 6 mV. Enlarging either mirror four times in area only
reached 7.0 mV (mirror N) and 6.0 mV (mirror P, mid and high only), because each mirror's
gm is two to three times the input Gm at the ends of the range, and a 4x area puts the
mirror pole near the crossover.

Fix: mirror N gets a res_high_po degeneration of about 1.7 kohm under each device, which
divides its effective gm by about two, and mirror P doubles to 192 um2. With the later output-stage changes the run
gives 5.4, 4.9 and 5.0 mV with 50 seeds (5.75, 5.94 and 6.27 mV with 300 seeds on commit 9374032), and the phase margin stays at 57.9 degrees or more.

Figures here are from `signoff sim` and `signoff run` of signoff/zaro.toml on the schematic netlists of the first circuit, at the corner named (commit 9374032 and the commits before it), before the re-centring described in ff-hot-cascode-headroom.md.
