"""The bias generator: beta multiplier, start-up, level replicas and the ncasc servo."""

from typeout import Sheet

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("opin", "nbias"), ("opin", "pbias"),
         ("opin", "pcasc"), ("opin", "pcasc_a"), ("opin", "ncasc_fixed"), ("opin", "vref_a"), ("opin", "vsw_p"),
         ("opin", "vsw_n"), ("ipin", "nx1"), ("opin", "ncasc")]

# One row per group. MOS pins are D G S B, a resistor's P M B and a capacitor's top and bottom.
ROWS = [
    # beta multiplier
    [("n", "M1", ("nbias", "nbias", "vss", "vss"), (5, 2, 1), "nbias diode, unit density"),
     ("n", "M2", ("pbias", "nbias", "core_s", "vss"), (20, 2, 4), "four times M1"),
     ("r", "R1", ("core_s", "vss", "vss"), (0.35, 8.8), "sets Iu"),
     ("p", "M3", ("nbias", "pbias", "vdd", "vdd"), (10, 2, 1), "unit pfet density"),
     ("p", "M4", ("pbias", "pbias", "vdd", "vdd"), (10, 2, 1), "pbias diode, unit density")],

    # start-up
    [("p", "M5", ("startup_m", "vss", "vdd", "vdd"), (0.42, 20, 1), "two in series, pull-up under 1 uA"),
     ("p", "M27", ("startup", "vss", "startup_m", "vdd"), (0.42, 20, 1), "two in series, pull-up under 1 uA"),
     ("n", "M6", ("startup", "nbias", "vss", "vss"), (1, 1, 1), "overrides pull-up once running"),
     ("n", "M7", ("pbias", "startup", "vss", "vss"), (1, 1, 1), "kicks pbias low at zero current")],

    # pcasc (Boost B) and pcasc_a (Boost A)
    [("r", "R2", ("vdd", "pcasc_s", "vss"), (0.35, 47), "fold nodes of Boost B high enough for bb at ff_hot"),
     ("p", "M8", ("pcasc", "pcasc", "pcasc_s", "vdd"), (5, 0.5, 1), "top cascode density at Iu/2"),
     ("n", "M9", ("pcasc", "nbias", "pcasc_m", "vss"), (5, 2, 1), "stacked pair sinks Iu/2"),
     ("n", "M10", ("pcasc_m", "nbias", "vss", "vss"), (5, 2, 1), "stacked pair sinks Iu/2"),
     ("r", "R7", ("vdd", "pcasc_a_s", "vss"), (0.35, 84), "Boost A's top sources saturated at every corner"),
     ("p", "M28", ("pcasc_a", "pcasc_a", "pcasc_a_s", "vdd"), (5, 0.5, 1), "as M8"),
     ("n", "M29", ("pcasc_a", "nbias", "pcasc_a_m", "vss"), (5, 2, 1), "stacked pair sinks Iu/2"),
     ("n", "M30", ("pcasc_a_m", "nbias", "vss", "vss"), (5, 2, 1), "stacked pair sinks Iu/2")],

    # ncasc_fixed and vref_a
    [("p", "M11", ("ncasc_m", "pbias", "vdd", "vdd"), (10, 2, 1), "stacked pair sources Iu/2"),
     ("p", "M12", ("ncasc_fixed", "pbias", "ncasc_m", "vdd"), (10, 2, 1), "stacked pair sources Iu/2"),
     ("n", "M13", ("ncasc_fixed", "ncasc_fixed", "vref_a", "vss"), (2.5, 0.5, 1), "bottom cascode density at Iu/2"),
     ("r", "R3", ("vref_a", "vss", "vss"), (0.35, 69.3), "0.30 V at Iu/2")],

    # switch levels
    [("p", "M14", ("vsw_n_m", "pbias", "vdd", "vdd"), (10, 2, 1), "stacked pair sources Iu/2"),
     ("p", "M15", ("vsw_n", "pbias", "vsw_n_m", "vdd"), (10, 2, 1), "stacked pair sources Iu/2"),
     ("r", "R4", ("vsw_n", "vsw_n_g", "vss"), (0.35, 40.2), "tail headroom, retune here"),
     ("n", "M16", ("vsw_n_g", "vsw_n_g", "vss", "vss"), (10, 2, 1), "n pair density at Iu/2"),
     ("p", "M17", ("vsw_p_g", "vsw_p_g", "vdd", "vdd"), (32.5, 2, 1), "p pair density at Iu/2"),
     ("r", "R5", ("vsw_p_g", "vsw_p", "vss"), (0.35, 35.8), "tail headroom, retune here"),
     ("n", "M18", ("vsw_p", "nbias", "vsw_p_m", "vss"), (5, 2, 1), "stacked pair sinks Iu/2"),
     ("n", "M19", ("vsw_p_m", "nbias", "vss", "vss"), (5, 2, 1), "stacked pair sinks Iu/2")],

    # servo amplifier
    [("p", "M20", ("servo_tail", "pbias", "vdd", "vdd"), (1, 2, 1), "small tail, slow loop"),
     ("p", "M21", ("servo_d", "nx1", "servo_tail", "vdd"), (16, 4, 1), "pmos in for 0.3 V, large for offset"),
     ("p", "M22", ("servo_o1", "vref_a", "servo_tail", "vdd"), (16, 4, 1), "pmos in for 0.3 V, large for offset"),
     ("n", "M23", ("servo_d", "servo_d", "vss", "vss"), (2, 4, 1), "mirror load, long for offset"),
     ("n", "M24", ("servo_o1", "servo_d", "vss", "vss"), (2, 4, 1), "mirror load, long for offset"),
     ("n", "M25", ("ncasc", "servo_o1", "vss", "vss"), (8, 4, 1), "M23 density, no systematic offset"),
     ("p", "M26", ("ncasc", "pbias", "vdd", "vdd"), (2, 2, 1), "second stage load"),
     ("r", "R6", ("servo_o1", "servo_z", "vss"), (0.35, 20), "moves Miller zero left"),
     ("c", "C1", ("ncasc", "servo_z"), (25, 25), "Miller cap, sets servo UGF")],
]

LOADS = [("nbias", "20f"), ("pbias", "20f"), ("vref_a", "10f"), ("ncasc", "10f"),
         ("servo_o1", "5f"), ("startup", "3f")]


def sheet():
    s = Sheet("Zaro bias generator with the ncasc servo", "zaro_bias.py")
    s.pins(PORTS)
    for row, devices in enumerate(ROWS):
        for column, (kind, name, pins, size, note) in enumerate(devices):
            x, y = 300 + 400 * column, 200 * row
            if kind in "np":
                w, l, fingers = size
                s.mos("nfet" if kind == "n" else "pfet", name, x, y, w, l, *pins, note, nf=fingers)
            elif kind == "r":
                s.resistor(name, x, y, *size, *pins, note)
            else:
                s.mim(name, x, y, *size, *pins, note)
    s.wire_loads(LOADS, 300, 200 * len(ROWS), first=2)
    return s


if __name__ == "__main__":
    sheet().write("zaro_bias")
