#!/usr/bin/env python3
"""Known answers and refusals of the noise budget's arithmetic (benches/lib/phasenoise.py)."""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import phasenoise as pn  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "noise")
passed = 0
failed = 0


def case(name):
    return os.path.join(CASES, name)


def near(name, got, expected, tolerance):
    global passed, failed
    if abs(got - expected) <= tolerance * abs(expected):
        print(f"ok   {name}: {got:.6g}")
        passed += 1
    else:
        print(f"FAIL {name}: got {got:.6g}, expected {expected:.6g}")
        failed += 1


def truth(name, condition, detail=""):
    global passed, failed
    if condition:
        print(f"ok   {name}")
        passed += 1
    else:
        print(f"FAIL {name} {detail}")
        failed += 1


def refuses(name, action, words):
    global passed, failed
    try:
        action()
    except pn.NoiseError as problem:
        if words in str(problem):
            print(f"ok   {name}: {problem}")
            passed += 1
        else:
            print(f"FAIL {name}: refused for another reason: {problem}")
            failed += 1
        return
    print(f"FAIL {name}: accepted")
    failed += 1


def spectrum_jitter(name, carrier=600e6):
    frequencies, columns = pn.read_levels(case(name))
    return pn.jitter(frequencies, columns["level"], carrier)


# a flat -100 dBc/Hz from 10 kHz to 15 MHz: sqrt(2 * 1e-10 * (15e6 - 1e4)) / (2 pi 600 MHz) = 14.52 ps
flat = math.sqrt(2 * 1e-10 * (15e6 - 1e4)) / (2 * math.pi * 600e6)
near("flat -100 dBc/Hz at 600 MHz", spectrum_jitter("flat_minus100.csv"), flat, 1e-3)
near("flat -100 dBc/Hz at 600 MHz is 14.52 ps", flat * 1e12, 14.52, 1e-3)
near("the same spectrum at 1.2 GHz is half the time", spectrum_jitter("flat_minus100.csv", 1.2e9), flat / 2, 1e-3)

# -80 dBc/Hz at 10 kHz falling 20 dB a decade, given at decades only: the power law is integrated
# exactly, 1e-8 * 1e8 * (1 / 1e4 - 1 / 15e6) rad^2 / 2
falling = math.sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 15e6)) / (2 * math.pi * 600e6)
near("-20 dB a decade from -80 dBc/Hz, sparse points", spectrum_jitter("slope20.csv"), falling, 1e-3)
near("-20 dB a decade from -80 dBc/Hz is 3.75 ps", falling * 1e12, 3.750, 1e-3)

# levels beyond the band count for nothing
wide = [1e3, 1e4, 1.5e7, 1e8]
near("levels outside 10 kHz to 15 MHz are left out", pn.jitter(wide, [0.0, -100.0, -100.0, 0.0], 600e6), flat, 1e-3)

# each source's density to dBc/Hz: 2e-10 rad^2/Hz is -100 dBc/Hz
near("one-sided density to single sideband", pn.dbc(2e-10), -100.0, 1e-9)

# garbled or missing input
refuses("a garbled level", lambda: spectrum_jitter("garbled.csv"), "not a number")
refuses("a missing column", lambda: spectrum_jitter("missing_column.csv"), "fields")
refuses("a spectrum that stops at 1 MHz", lambda: spectrum_jitter("short_range.csv"), "covers")
refuses("falling frequencies", lambda: spectrum_jitter("falling.csv"), "must rise")
refuses("no heading", lambda: spectrum_jitter("no_heading.csv"), "heading")
refuses("an empty file", lambda: spectrum_jitter("empty.csv"), "empty")
refuses("a missing file", lambda: spectrum_jitter("nonexistent.csv"), "no spectrum file")
refuses("a single point", lambda: pn.jitter([1e4], [-100.0], 600e6), "two points")
refuses("a zero carrier", lambda: pn.jitter([1e4, 1.5e7], [-100.0, -100.0], 0.0), "positive")
refuses("a wave with nan", lambda: pn.read_wave(case("wave_garbled.txt"), 2), "not finite")
refuses("a wave with a short line", lambda: pn.read_wave(case("wave_short_line.txt"), 2), "fields")
refuses("a missing wave", lambda: pn.read_wave(case("nonexistent.txt"), 1), "no data file")


# kicks on a free-running oscillator: 1 ns period, rising and falling edges, the second kick
# delays the edges by 2 ps and the fifth moves them 3 ps early
period = 1e-9
kicks = [5.3e-9, 10.55e-9, 15.8e-9, 21.05e-9, 26.3e-9]
steps = [0.0, 2e-12, 0.0, 0.0, -3e-12]


def shifted(edge):
    return edge + sum(step for kick, step in zip(kicks, steps) if edge > kick)


rising = [shifted(0.25e-9 + k * period) for k in range(32)]
falling_edges = [shifted(0.75e-9 + k * period) for k in range(32)]
delays, fitted, residual = pn.kick_fit([rising, falling_edges], kicks, guard=1.5 * period)
near("second kick delays by 2 ps", delays[1], 2e-12, 1e-3)
near("fifth kick advances by 3 ps", delays[4], -3e-12, 1e-3)
truth("kicks that move nothing give no delay", all(abs(delays[k]) < 1e-16 for k in (0, 2, 3)), str(delays))
near("fitted period", fitted, period, 1e-9)

# a late edge is a phase lag: 2 ps of 1 ns from 1 fC is -2 pi * 2e-3 / 1e-15 rad/C
gains = pn.sensitivity(delays, fitted, 1e-15)
near("a delay is a negative sensitivity", gains[1], -2 * math.pi * 2e-3 / 1e-15, 1e-3)
near("an advance is a positive sensitivity", gains[4], 2 * math.pi * 3e-3 / 1e-15, 1e-3)
refuses("kicks out of order", lambda: pn.kick_fit([rising], [2e-9, 1e-9]), "order")
refuses("no kick charge", lambda: pn.sensitivity([1e-12], 1e-9, 0.0), "positive")

# phases of the kicks after the reference edge, following earlier delays
phases = pn.kick_phases([1.25e-9, 2.5e-9], 1.0e-9, 1e-9, [0.1e-9, 0.0])
near("first kick a quarter cycle after the edge", phases[0], 0.25, 1e-9)
near("second kick after the first one's delay", phases[1], 0.4, 1e-9)

# a locked oscillator: each kick's delay dies away with 0.8 ns, kick sizes differ in sign and
# size, and the lock still wanders slowly by 4 ps over the run
decay = 0.8e-9
sizes = [1.5e-12, -0.7e-12, 2.5e-12]
spacing = 4.2e-9
locked_kicks = [10.15e-9, 10.15e-9 + spacing, 10.15e-9 + 2 * spacing]


def locked(edge):
    wander = 4e-12 * (edge / 30e-9) ** 2
    return edge + wander + sum(size * math.exp(-(edge - kick) / decay)
                               for kick, size in zip(locked_kicks, sizes) if edge > kick)


locked_series = [[locked(offset + k * period) for k in range(30)] for offset in (0.1e-9, 0.27e-9, 0.6e-9, 0.77e-9)]
locked_delays, found, _ = pn.locked_kicks(locked_series, locked_kicks, period, spacing, 0.05e-9, 20e-9, steps=120)
near("return time constant of a locked oscillator", found, decay, 0.05)
near("first locked kick", locked_delays[0], sizes[0], 0.1)
near("second locked kick, of the other sign", locked_delays[1], sizes[1], 0.1)
near("third locked kick", locked_delays[2], sizes[2], 0.1)
refuses("a locked kick with no edges after it", lambda: pn.locked_kicks(locked_series, [40e-9], period, spacing,
                                                                         0.05e-9, 20e-9), "no edges")

# device noise through the sensitivity: white 1e-24 A^2/Hz, 1e13 rad/C everywhere, so
# 1e26 * 1e-24 / (2 pi f)^2 at every offset
white = ([1e3, 1e9], [1e-24, 1e-24])
density = pn.free_phase([1e6], [[(1e13, *white)]] * 4, 300e6)[0]
near("white current noise through a flat sensitivity", density, 1e26 * 1e-24 / (2 * math.pi * 1e6) ** 2, 1e-6)
density = pn.free_phase([1e6], [[(1e13, *white), (-1e13, *white)]] * 4, 300e6)[0]
near("white noise of two nodes adds in power whatever the sign", density,
     2 * 1e26 * 1e-24 / (2 * math.pi * 1e6) ** 2, 1e-6)

# slow noise adds through the cycle's mean sensitivity: +1 and -1 on half the bias points each
# cancels it, and so do two nodes of opposite sensitivity, while the white part stays
flicker = ([1e3, 1e6, 1e9], [1e-18, 1e-21, 1e-24])
white_only = 1e26 * 1e-24 / (2 * math.pi * 1e4) ** 2
cancelled = pn.free_phase([1e4], [[(1e13, *flicker)], [(-1e13, *flicker)]], 1e9)[0]
coherent = pn.free_phase([1e4], [[(1e13, *flicker)], [(1e13, *flicker)]], 1e9)[0]
opposite = pn.free_phase([1e4], [[(1e13, *flicker), (-1e13, *flicker)]] * 2, 1e9)[0]
near("odd sensitivity over the cycle cancels slow noise", cancelled, white_only, 1e-6)
near("opposite sensitivity on two nodes cancels slow noise", opposite, 2 * white_only, 1e-6)
slow = 1e26 * (1e-19 - 1e-24) / (2 * math.pi * 1e4) ** 2
near("even sensitivity keeps slow noise", coherent, slow + white_only, 1e-3)
refuses("no bias points", lambda: pn.free_phase([1e4], [], 1e9), "no bias points")
refuses("bias points with different nodes", lambda: pn.free_phase([1e4], [[(1.0, *white)], []], 1e9), "same nodes")

# loop: 20 kOhm, 24 pF, 0.5 pF, 150 uA, 132 MHz/V, N = 32, ring pole 200 MHz
loop = {"icp": 150e-6, "kvco": 132e6, "n": 32, "r1": 20e3, "c1": 24e-12, "c2": 0.5e-12,
        "period": 1 / 37.5e6, "pole": 200e6}
bandwidth, margin = pn.crossover(loop)
truth("crossover near 2 MHz", 1.5e6 < bandwidth < 2.5e6, f"{bandwidth}")
truth("phase margin above 50 degrees", margin > 50, f"{margin}")
low = pn.transfers(loop, 1e3)
high = pn.transfers(loop, 100e6)
near("reference to the phases in band is N / 2", low["reference"], 16.0, 0.01)
near("oscillator to the phases far out is a half", pn.transfers(loop, 30e6)["oscillator"],
     0.5 * abs(pn.ring_tracking(loop, 30e6)) / abs(1 + pn.open_loop(loop, 30e6)), 1e-9)
truth("the loop suppresses the oscillator in band", low["oscillator"] < 1e-3, f"{low['oscillator']}")
truth("the ring's own noise is suppressed below its pole", low["ring"] < 1e-4 and high["ring"] > 0.3,
      f"{low['ring']} {high['ring']}")
near("pump current in band is N / (2 Icp / 2 pi)", low["current"], 16 * 2 * math.pi / 150e-6, 0.01)
refuses("a loop without R1", lambda: pn.open_loop({k: v for k, v in loop.items() if k != "r1"}, 1e6), "r1")

# filter fit from its own admittance
frequencies = (1e4, 1e6, 1e8)
admittances = []
for f in frequencies:
    s = 2j * math.pi * f
    admittances.append(1 / (20e3 + 1 / (s * 24e-12)) + s * 0.5e-12)
r1, c1, c2 = pn.filter_fit(frequencies, admittances)
near("filter R1", r1, 20e3, 1e-3)
near("filter C1", c1, 24e-12, 1e-3)
near("filter C2", c2, 0.5e-12, 1e-3)
refuses("filter frequencies out of order", lambda: pn.filter_fit((1e6, 1e4, 1e8), admittances), "rise")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
