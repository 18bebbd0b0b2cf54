"""Synthetic records of tests/cases: python3 tests/cases/make_cases.py [FOLDER]"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from zaro import wrdata  # noqa: E402

LEVELS = [0.9, 0.15, 1.65, 0.4, 1.4, 0.65, 1.15, 1.0]
TRACK_TAU = 5.0


def loop_gain(frequency, gain, poles):
    value = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * frequency / pole)
    return value


def loop_blocks(loops):
    """AC blocks from 1 kHz to 1 GHz at four points per decade."""
    frequency = 1e3 * 10 ** (np.arange(25) / 4)
    blocks = []
    for level, gain, poles in loops:
        value = loop_gain(frequency, gain, poles)
        blocks.append((frequency, np.full_like(frequency, level), value.real, value.imag))
    return ["frequency", "level", "lre", "lim"], blocks


# offset and mismatch

def offset_sweep(offset_mv, nxd, pxd):
    vin = np.round(0.15 + 0.025 * np.arange(61), 6)
    vout = vin + 1e-3 * offset_mv(vin)
    nx, px = np.zeros(61), np.zeros(61)
    for index, value in nxd.items():
        nx[index] = value
    for index, value in pxd.items():
        px[index] = value
    return ["v-sweep", "vin", "vout", "nxd", "pxd"], [(vin, vin, vout, nx, px)]


def offset():
    return offset_sweep(lambda vin: 0.4 + 2 * (vin - 0.9) ** 2,
                        {12: -4.2e-3, 40: 3.1e-3}, {8: -1e-3, 48: 2.5e-3})


def offset_both_signs():
    # +0.3 mV at 0.15 V down to -0.5 mV at 1.65 V, and the largest difference
    # voltages now come after the smaller ones of the other sign
    return offset_sweep(lambda vin: 0.3 - 0.8 * (vin - 0.15) / 1.5,
                        {12: 3.1e-3, 40: -4.2e-3}, {8: 2.5e-3, 48: -1e-3})


def mismatch():
    vin = np.array([0.9, 0.15, 1.65])
    vout = vin + 1e-3 * np.array([-0.8, 1.2, 2.5])
    return ["v-sweep", "vin", "vout"], [(vin, vin, vout)]


# start-up

def startup(step, ramp, knots, vout):
    time = np.arange(61) * step
    vdd = np.minimum(1.8, 1.8 * time / ramp)
    vin = np.full(61, 0.9)
    return ["time", "vdd", "vin", "vout"], [(time, vdd, vin, np.interp(time, knots, vout))]


def startup_1us():
    return startup(50e-9, 1e-6, [0, 1.2e-6, 1.4e-6, 3e-6], [0.4, 0.4, 0.9, 0.9])


def startup_20us():
    return startup(0.5e-6, 20e-6, [0, 10e-6, 12e-6, 30e-6], [0, 0, 0.8997, 0.8997])


# loop gain of the cascode boosters and the servo

def cascode_a():
    return loop_blocks([(0.3, 300, [1e4]), (1.5, 200, [1e4])])


def cascode_b():
    return loop_blocks([(0.3, 1000, [1e4, 30e6]), (1.5, 1000, [1e4, 15e6])])


def cascode_servo():
    return loop_blocks([(0.3, 100, [1e3, 2e6]), (1.5, 50, [1e3, 2e6])])


# sampling windows

def tracked(level, held, elapsed):
    return level + (held - level) * math.exp(-elapsed / TRACK_TAU)


def acquisition(start, level, held):
    """The rows of one slot from its start to the last tracking sample."""
    rows = [(start, level, held, 0), (start + 1e-9, level, held, 1.8)]
    for elapsed in (9, 19, 29, 39):
        rows.append((start + (elapsed + 1) * 1e-9, level, tracked(level, held, elapsed), 1.8))
    return rows


def function():
    """Eight 100 ns slots, each tracking for 39 ns with 5 ns from the last held value."""
    rows = [(0, 0, 0, 0), (100e-9, 0.9, 0, 0)]
    held = 0.0
    for slot, level in enumerate(LEVELS):
        start = 200e-9 + 100e-9 * slot
        rows += acquisition(start, level, held)
        held = rows[-1][2]
        rows += [(start + 41e-9, level, held, 0), (start + 90e-9, level, held, 0)]
    rows.append((1.1e-6, LEVELS[-1], held, 0))
    return ["time", "vin", "vcap", "phi"], [tuple(np.array(column) for column in zip(*rows))]


def function_injection():
    """Like function(), but phi falls over 3 ns and the switch dumps 1 mV into vcap.

    The switch is open once phi is below 90 % of VDD, so vcap drops at the
    first sample under 1.62 V, while phi is still above VDD/2.
    """
    rows = [(0, 0, 0, 0), (100e-9, 0.9, 0, 0)]
    held = 0.0
    for slot, level in enumerate(LEVELS):
        start = 200e-9 + 100e-9 * slot
        rows += acquisition(start, level, held)
        sampled = tracked(level, held, 40)
        held = sampled - 1e-3
        rows += [
            (start + 41e-9, level, sampled, 1.71),
            (start + 42e-9, level, held, 1.26),
            (start + 43e-9, level, held, 0.54),
            (start + 44e-9, level, held, 0),
            (start + 90e-9, level, held, 0),
        ]
    rows.append((1.1e-6, LEVELS[-1], held, 0))
    return ["time", "vin", "vcap", "phi"], [tuple(np.array(column) for column in zip(*rows))]


# model bench records at 1.8 V

MODEL_LOOP = (1e5, 100.0, 30e6, -80e6)
SLEW_LEVELS = (0.0, 1.0, 0.0, 1.8, 0.8, 1.8, 0.0)


def model_offset(vin):
    return 0.1e-3 + 0.2e-3 * (vin - 0.9)


def model_dc():
    """The offset table's eleven points, with the loop's own gain error on the output."""
    vin = np.round(0.15 + 0.15 * np.arange(11), 6)
    a0 = MODEL_LOOP[0]
    vout = (vin + model_offset(vin) + 0.9 / a0) / (1 + 1 / a0)
    isupply = 320e-6 + 10e-6 * (vin - 0.9) ** 2
    return ["v-sweep", "vin", "vout", "isupply", "iin"], [
        (vin, vin, vout, isupply, np.full(11, 2e-12))
    ]


def model_swing():
    vin = np.array([0.0, 1.8])
    return ["v-sweep", "vin", "vout"], [(vin, vin, np.array([0.012, 1.77]))]


def model_loop():
    """Two poles and a right half-plane zero, ten points per decade from 0.01 Hz to 1 GHz."""
    a0, fp1, fp2, fz = MODEL_LOOP
    frequency = 10 ** (np.arange(-20, 91) / 10)
    s = 1j * frequency
    gain = a0 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))
    return ["frequency", "lre", "lim"], [(frequency, gain.real, gain.imag)]


def model_input():
    frequency = np.array([1e6])
    admittance = 2 * math.pi * frequency * 0.1e-12
    return ["frequency", "yre", "yim"], [(frequency, np.zeros(1), admittance)]


def slew_rise(level):
    return 5e6 + 4e6 * level


def slew_fall(level):
    return 9e6 - 3e6 * level


def slewed(start, target, elapsed):
    """Output that slews from `start` at slew_rise or slew_fall of its own level to `target`."""
    if target > start:
        value = (start + 5e6 / 4e6) * np.exp(4e6 * elapsed) - 5e6 / 4e6
        return np.minimum(value, target)
    value = (start - 9e6 / 3e6) * np.exp(3e6 * elapsed) + 9e6 / 3e6
    return np.maximum(value, target)


def model_slew():
    """The slew steps, each level held 1 us behind a 1 ns input edge, 1 ns samples while slewing."""
    times, inputs, outputs = [0.0], [SLEW_LEVELS[0]], [SLEW_LEVELS[0]]
    for slot, (before, after) in enumerate(zip(SLEW_LEVELS, SLEW_LEVELS[1:]), start=1):
        elapsed = np.concatenate([1e-9 * np.arange(401), 450e-9 + 50e-9 * np.arange(11)])
        times += list(slot * 1e-6 + elapsed)
        inputs += [before] + [after] * (len(elapsed) - 1)
        outputs += list(slewed(before, after, elapsed))
    columns = (np.array(times), np.array(inputs), np.array(outputs))
    return ["time", "v(source0)", "v(out0)"], [columns]


CASES = {
    "offset.dat": offset,
    "mismatch.dat": mismatch,
    "startup_1us.dat": startup_1us,
    "startup_20us.dat": startup_20us,
    "cascode_a.dat": cascode_a,
    "cascode_b.dat": cascode_b,
    "cascode_servo.dat": cascode_servo,
    "function.dat": function,
    "offset_both_signs/offset.dat": offset_both_signs,
    "function_injection/function.dat": function_injection,
    "model/dc.dat": model_dc,
    "model/swing.dat": model_swing,
    "model/loop.dat": model_loop,
    "model/input.dat": model_input,
    "model/slew_step.dat": model_slew,
}


def write(folder):
    folder = Path(folder)
    for name, make in CASES.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        names, blocks = make()
        wrdata.write(path, names, blocks)
    return list(CASES)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
