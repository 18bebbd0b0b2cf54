# Floating current source starved with the class-AB stacks at 1 Iu

Halving the class-AB stack currents to 1 Iu lowered the output quiescent current as meant,
but the floating current source copies the class-AB control, so Ib fell from about 30 uA to
16 uA at ff_hot. The right cascodes then ran near cut-off, the slew rate at ss_cold fell to 3.5 V/us,
and the P-side cascode went into triode at ff_hot with the output at 1.75 V (85.8 dB).

Fix: the stacks went back to 2 Iu. Their replicas of the class-AB devices are twice as wide
as the devices themselves, since those carry about half the stack current, and the
quiescent current is set by the width of the output replicas (one 6.7th of the output pair).

Figures here are from `signoff sim` and `signoff run` of signoff/zaro.toml on the schematic netlists of the first circuit, at the corner named (commit 9374032 and the commits before it), before the re-centring described in ff-hot-cascode-headroom.md.
