"""Boost B, an NMOS-input folded cascode that forces px2 to follow px1."""

from typeout import BOOSTER_LOADS, BOOSTER_PORTS, Sheet


def sheet():
    s = Sheet("Zaro Boost B: NMOS-input folded cascode for the P-side cascode", "zaro_boost_b.py")
    s.pins(BOOSTER_PORTS)

    # input pair and tail
    s.mos("nfet", "M1", 0, 0, 5, 2, "tail", "nbias", "vss", "vss", "nbias copy, Iu tail")
    s.mos("nfet", "M2", 0, -200, 6, 1, "fold_p", "inp", "tail", "vss", "gm against the fold current error")
    s.mos("nfet", "M3", 400, -200, 6, 1, "fold_n", "inn", "tail", "vss", "matches M2")

    # PMOS sources and cascodes at the folding nodes
    s.mos("pfet", "M4", 0, -600, 160, 4, "fold_p", "pbias_b", "vdd", "vdd", "copy of M13, long for the booster offset", nf=8)
    s.mos("pfet", "M5", 400, -600, 160, 4, "fold_n", "pbias_b", "vdd", "vdd", "matches M4", nf=8)
    s.mos("pfet", "M6", 0, -400, 56, 1.05, "mirror", "pcasc", "fold_p", "vdd", "low density, gives M4 headroom", nf=4)
    s.mos("pfet", "M7", 400, -400, 56, 1.05, "out", "pcasc", "fold_n", "vdd", "matches M6", nf=4)

    # NMOS mirror and cascodes
    s.mos("nfet", "M8", 800, 0, 2, 1, "mirror_n", "mirror", "vss", "vss", "short L keeps mirror pole high")
    s.mos("nfet", "M9", 1200, 0, 2, 1, "out_n", "mirror", "vss", "vss", "matches M8")
    s.mos("nfet", "M10", 800, -200, 5, 1, "mirror", "ncasc_fixed", "mirror_n", "vss", "ncasc density, long L for gain")
    s.mos("nfet", "M11", 1200, -200, 5, 1, "out", "ncasc_fixed", "out_n", "vss", "matches M10")

    # Local source bias at an eighth of the pbias density. The lower saturation voltage
    # of M4 and M5 lets bb rise to about 1.5 V at ff_hot, where the P cascode needs it.
    s.mos("pfet", "M13", 800, -600, 160, 4, "pbias_b", "pbias_b", "vdd", "vdd", "an eighth of the pbias density", nf=8)
    s.mos("nfet", "M14", 1200, -600, 5, 2, "pbias_b", "nbias", "vss", "vss", "nbias copy, Iu")

    # clamp for recovery after slew
    s.mos("pfet", "M12", 1600, 0, 2, 0.5, "vss", "pbias_b", "out", "vdd", "keeps out below about VDD-0.3 V in slew")

    # output compensation
    s.mim("C6", 2000, 0, 10, 10, "out", "comp", "sets the local loop's crossover below the cascode pole")
    s.mos("pfet", "M15", 2400, -600, 3, 3, "comp", "vss", "vdd", "vdd", "fully on, about 25 kohm in series with C6 for a zero near the crossover")

    # estimated wire loads
    s.wire_loads(BOOSTER_LOADS, 1600, -600)
    return s


if __name__ == "__main__":
    sheet().write("zaro_boost_b")
