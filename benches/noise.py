#!/usr/bin/env python3
"""Noise budget at the phases, 600 MHz: an estimate from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
oscillator's and the divider ring's sensitivities come from charge kicks in a transient and their
noise from .noise at bias points taken over the cycle. The figure is an estimate, never a
measured random jitter.
"""
import math
import os
import re
import subprocess
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import phasenoise as pn  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_REF = 37.5e6
RATIO = 32
F_VCO = RATIO * F_REF
F_OUT = F_VCO / 2
REFERENCE_FLOOR = -150.0
DIVIDER_FLOOR = -150.0

# the detector is not in this bench, so the pump's on time each cycle is assumed
PUMP_ON = 0.5e-9

VCO_KICKS = 21
VCO_KICK_CURRENT = 20e-6
RING_KICKS = 21
RING_KICK_CURRENT = 40e-6
KICK_RISE = 10e-12
KICK_WIDTH = 40e-12
BIAS_POINTS = 8
# the ring's 600 MHz trim code at the typical corner; it locks over 15% either side, and the
# kick run refuses a ring that is not locked
RING_TRIM = 8
NOISE_SWEEP = "dec 3 1e3 1e9"
WHITE_AT = 300e6

# 75 fF on each output stands for the ring's injection input and cml_div2's follower, as in the
# model bench's oscillator decks
VCO_LOAD = "75f"


def instance_names(fields):
    """Nodes of a subcircuit instance line, then its cell, before any parameter."""
    names = []
    for field in fields[1:]:
        if "=" in field:
            break
        names.append(field)
    return names


class Bench:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
            if name not in os.environ:
                raise pn.NoiseError(f"{name} is not set")
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
        self.cells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        for path in (self.header, self.netlist, self.cells):
            if not os.path.isfile(path):
                raise pn.NoiseError(f"missing file {path}")
        os.makedirs(self.folder, exist_ok=True)
        self.ports = self.read_ports(self.netlist)
        for cell in ("bias", "vco", "ilfd", "charge_pump", "loop_filter"):
            if cell not in self.ports:
                raise pn.NoiseError(f"the netlist holds no .subckt {cell}")
        self.vdd = self.parameter("vdd")
        self.seconds = 0.0
        self.nodesets = {}
        self.write_init(os.path.join(kit, "libs.tech", "ngspice", "osdi"))

    def read_ports(self, path):
        with open(path) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
        ports = {}
        for cell, names in re.findall(r"(?im)^\s*\.subckt\s+(\S+)\s+(.*)$", text):
            ports[cell.lower()] = [name.lower() for name in names.split() if "=" not in name]
        if re.search(r"(?im)^\s*[abefghn]\S*\s", text) or re.search(r"(?i)\.model\s+\S+\s+d_", text):
            raise pn.NoiseError(f"{path} holds a behavioural element")
        return ports

    def internal_nodes(self, cell):
        """Nodes inside a cell that a deck can name from the top level."""
        with open(self.netlist) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
        found = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?$(.*?)^\s*\.ends", text)
        if not found:
            raise pn.NoiseError(f"the netlist holds no .subckt {cell}")
        nodes = set()
        for line in found.group(1).splitlines():
            fields = line.split()
            if not fields or fields[0][0] in "*.$":
                continue
            kind = fields[0][0].lower()
            if kind == "x":
                nodes.update(instance_names(fields)[:-1])
            elif kind in "rc":
                nodes.update(fields[1:3])
        ports = set(self.ports[cell])
        return sorted(node for node in nodes if node.lower() not in ports and node != "0"
                      and re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", node))

    def deck_nodes(self, lines):
        """Every node of a deck's top level and of the cells it places, for nodesets."""
        nodes = set()
        driven = set()
        for line in lines[1:]:
            fields = line.split()
            if not fields or fields[0][0] in "*.":
                continue
            kind = fields[0][0].lower()
            if kind == "v" and fields[2] == "0":
                driven.add(fields[1])
            if kind == "x":
                names = instance_names(fields)
                cell = names.pop()
                nodes.update(names)
                if cell.lower() in self.ports:
                    nodes.update(f"{fields[0]}.{node}" for node in self.internal_nodes(cell.lower()))
                elif cell.startswith("sg13g2_buf"):
                    nodes.add(f"{fields[0]}.net1")
            elif kind in "rcvih":
                nodes.update(fields[1:3])
        return sorted(node for node in nodes if node != "0" and node not in driven)

    def parameter(self, name):
        with open(self.header) as handle:
            found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", handle.read())
        if not found:
            raise pn.NoiseError(f"the header sets no .param {name}")
        return pn.number(found.group(1), name)

    def write_init(self, osdi):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            path = os.path.join(osdi, model + ".osdi")
            if not os.path.isfile(path):
                raise pn.NoiseError(f"missing kit model {path}")
            lines.append(f"osdi {path}")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def place(self, instance, cell, nets):
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise pn.NoiseError(f"no net for port {missing[0]} of {cell}")
        return " ".join([instance] + [nets[port] for port in self.ports[cell]] + [cell])

    def head(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", f".include {self.cells}",
                "vsupply vdd 0 {vdd}", "vsupplyh vddh 0 {vddh}", "vdriver drive 0 {vdd}"]

    def logic(self, net, level):
        return [f"vsource_{net} source_{net} 0 {level}", f"xdrive_{net} {net} source_{net} drive 0 sg13g2_buf_1"]

    def bits(self, prefix, value, width):
        return [f"v{prefix}{k} {prefix}{k} 0 {self.vdd if (value >> k) & 1 else 0}" for k in range(width)]

    def bias(self, skip=()):
        lines = self.logic("en", "{vdd}")
        lines.append(self.place("xbias", "bias", {"vddh": "vddh", "vdd": "vdd", "gnd": "0", "en": "en", "ivco": "ivco",
                                                  "icml": "icml", "icp": "icp", "vinj": "vinj", "vpre": "vpre",
                                                  "vddr": "vddr", "ok": "ok"}))
        loads = {
            "ivco": ["xload_ivco ivco ivco 0 0 npn13G2 Nx=1"],
            "icml": ["xload_icml icml icml 0 0 sg13_hv_nmos w=20u l=1u ng=4"],
            "icp": ["xload_icp icp icp 0 0 sg13_hv_nmos w=16u l=4u ng=2"],
            "vddr": ["rload_vddr vddr 0 1.1k", "cload_vddr vddr 0 2p"],
            "vinj": ["cload_vinj vinj 0 50f"],
        }
        for name, load in loads.items():
            if name not in skip:
                lines.extend(load)
        return lines

    def vco(self, vctrl):
        return self.place("xvco", "vco", {"vddh": "vddh", "vdd": "vdd", "gnd": "0", "vctrl": vctrl, "b0": "b0",
                                          "b1": "b1", "b2": "b2", "b3": "b3", "b4": "b4", "en": "en",
                                          "ibias": "ivco", "outp": "outp", "outn": "outn"})

    def ring(self):
        nets = {"vddr": "vddr", "vdd": "vdd", "gnd": "0", "injp": "injp", "injn": "injn", "vinj": "vinj",
                "en": "en", "fbp": "fbp", "fbn": "fbn"}
        nets.update({f"t{k}": f"t{k}" for k in range(5)})
        nets.update({f"ph{k}": f"ph{k}" for k in range(6)})
        lines = [self.place("xilfd", "ilfd", nets), "vlane lane 0 {vdd}", "cload_fbp fbp 0 50f", "cload_fbn fbn 0 50f"]
        for k in range(6):
            lines += [f"xlane{k} lane_out{k} ph{k} lane 0 sg13g2_buf_4", f"clane{k} ph{k} 0 50f",
                      f"clane_out{k} lane_out{k} 0 20f"]
        return lines

    def finish(self, lines, control, options="rshunt=1e8 gmin=1e-10 itl1=500", sample=None):
        guesses = dict(self.nodesets)
        guesses.update(sample or {})
        if guesses:
            lines.append(".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in guesses.items()))
        lines += [".options method=trap " + options, ".control", *control, "rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        """One ngspice run; a failed run, a solver stop or a missing vector is an error."""
        with open(os.path.join(self.folder, name + ".sp"), "w") as handle:
            handle.write(text)
        clock = os.times()
        with open(os.path.join(self.folder, name + ".log"), "w") as log:
            status = subprocess.call(["ngspice", "-b", name + ".sp"], cwd=self.folder, stdout=log,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = os.times()
        self.seconds += after.children_user - clock.children_user + after.children_system - clock.children_system
        with open(os.path.join(self.folder, name + ".log")) as log:
            output = log.read()
        for pattern in (r"timestep too small", r"transient op failed", r"simulation interrupted", r"\berror\b",
                        r"failed!", r"no such vector", r"is not available", r"singular matrix"):
            hit = re.search(rf"(?im)^.*{pattern}.*$", output)
            if hit:
                raise pn.NoiseError(f"{name}: {hit.group(0).strip()} (see {name}.log)")
        if status:
            raise pn.NoiseError(f"{name}: ngspice exited with {status} (see {name}.log)")
        return output

    def path(self, name):
        return os.path.join(self.folder, name)


def values(path):
    """Name = value lines of ngspice's print."""
    if not os.path.isfile(path):
        raise pn.NoiseError(f"no file {path}")
    result = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^\s*([A-Za-z0-9_.#:()]+)\s*=\s*(\S+)\s*$", line)
            if found:
                result[found.group(1).lower()] = pn.number(found.group(2), found.group(1))
    return result


def pump_code(band):
    path = os.path.join(ROOT, "rtl", "pump_table.svh")
    if not os.path.isfile(path):
        raise pn.NoiseError(f"missing pump table {path}")
    with open(path) as handle:
        entries = re.findall(r"\{2'd(\d), 5'd(\d+)\}: pump_code = 4'd(\d+);", handle.read())
    codes = [int(code) for ratio, row_band, code in entries if int(ratio) == 2 and int(row_band) == band]
    if len(codes) != 1:
        raise pn.NoiseError(f"{path} gives {len(codes)} pump codes for ratio 2 band {band}")
    return codes[0]


# bias operating point

def bias_point(bench):
    lines = bench.head("bias operating point") + bench.bias()
    bench.run("bias_op", bench.finish(lines, ["op", "print all > bias_op.txt"]))
    found = values(bench.path("bias_op.txt"))
    for name in ("vpre", "vinj", "vddr"):
        if name not in found:
            raise pn.NoiseError(f"no {name} in the bias operating point")
    bench.nodesets = {name: value for name, value in found.items() if name.startswith("xbias.")}
    return found


def sample_control(nodes, moments):
    """Measures of every node at each moment, for the operating points of the noise decks."""
    control = []
    for j, moment in enumerate(moments):
        for k, node in enumerate(nodes):
            control.append(f"meas tran sample_{j}_{k} find v({node}) at={moment:.6e}")
    return control


def read_samples(output, nodes, count):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(sample_\d+_\d+)\s*=\s*(\S+)", output):
        found[name] = pn.number(value, name)
    samples = []
    for j in range(count):
        row = {}
        for k, node in enumerate(nodes):
            key = f"sample_{j}_{k}"
            if key not in found:
                raise pn.NoiseError(f"no {key} ({node}) in the kick run")
            row[node] = found[key]
        samples.append(row)
    return samples


# oscillator: band and vctrl for 1.2 GHz

def vco_deck(bench, points, stop, step):
    lines = bench.head("oscillator at its band and vctrl") + bench.bias(skip=("ivco",))
    lines += ["vvctrl vctrl_source 0 1.2", "rvctrl vctrl_source vctrl 1k", bench.vco("vctrl")]
    lines += bench.bits("b", 0, 5)
    lines += [f"cload_outp outp 0 {VCO_LOAD}", f"cload_outn outn 0 {VCO_LOAD}",
              "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)", "ipush 0 ivco dc 0"]
    control = []
    for index, (band, vctrl, *push) in enumerate(points):
        control += [f"alter vb{k} dc={bench.vdd if (band >> k) & 1 else 0}" for k in range(5)]
        control += [f"alter ipush dc={push[0] if push else 0:.4g}"]
        control += [f"alter vvctrl dc={vctrl:.5f}", f"tran 5p {stop} 0 {step}",
                    f"wrdata vco_{index}.txt v(outp)-v(outn)", "destroy all"]
    return bench.finish(lines, control)


def vco_frequencies(bench, name, points, stop=6e-9, settle=2e-9):
    bench.run(name, vco_deck(bench, points, f"{stop * 1e12:.0f}p", "6p"))
    result = []
    for index in range(len(points)):
        time_axis, (wave,) = pn.read_wave(bench.path(f"vco_{index}.txt"), 1)
        edges = [edge for edge in pn.crossings(time_axis, wave, 0.0) if edge > settle]
        if len(edges) < 3:
            raise pn.NoiseError(f"the oscillator at band {points[index][0]} gives {len(edges)} edges after {settle} s")
        result.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return result


def lock_point(bench, vpre):
    """Band and vctrl where the oscillator runs at 1.2 GHz, and its gain there."""
    low, high = 20, 31
    f_low, f_high = vco_frequencies(bench, "vco_bands", [(low, vpre), (high, vpre)])
    if not f_high > f_low:
        raise pn.NoiseError("a higher band does not run faster")
    # the period is close to linear in band code
    fraction = (1 / F_VCO - 1 / f_low) / (1 / f_high - 1 / f_low)
    band = min(31, max(0, round(low + fraction * (high - low))))
    for _ in range(3):
        levels = (vpre - 0.25, vpre + 0.25)
        f_down, f_up = vco_frequencies(bench, f"vco_band{band}", [(band, levels[0]), (band, levels[1])])
        gain = (f_up - f_down) / (levels[1] - levels[0])
        pn.positive(gain, f"oscillator gain at band {band}")
        vctrl = levels[0] + (F_VCO - f_down) / gain
        if 0.6 <= vctrl <= 1.8:
            return band, vctrl, gain
        band += 1 if vctrl > 1.8 else -1
        if not 0 <= band <= 31:
            break
    raise pn.NoiseError("no band reaches 1.2 GHz inside the vctrl window")


# The bias line feeds every tail of the oscillator, so its slow noise moves all stages together.
# Its sensitivities at the ring nodes are large and of both signs over the cycle, and .noise
# gives their noise without a sign, so the line is taken instead by its frequency pushing: a
# small current added to ivco, and .noise of the line's short-circuit current with ivco held.
PUSH_CURRENT = 2e-6


def bias_pushing(bench, band, vctrl):
    f_base, f_pushed = vco_frequencies(bench, "vco_push", [(band, vctrl, 0.0), (band, vctrl, PUSH_CURRENT)],
                                       stop=8e-9)
    return (f_pushed - f_base) / PUSH_CURRENT


# oscillator sensitivity

def kick_sources(targets, kicks, first, spacing, current):
    """One pulse train a target; kick k goes to targets[k % len(targets)], a target being
    (node, sign) pairs that take the same kick at once, into the node for a positive sign."""
    lines = []
    count = len(targets)
    for index, target in enumerate(targets):
        start = first + index * spacing
        trains = len(range(index, kicks, count))
        for part, (node, sign) in enumerate(target):
            ends = f"0 {node}" if sign > 0 else f"{node} 0"
            lines.append(f"ikick_{index}_{part} {ends} pulse(0 {current:.4g} {start:.6e} {KICK_RISE:.3g} "
                         f"{KICK_RISE:.3g} {KICK_WIDTH:.3g} {count * spacing:.6e} {trains})")
    times = [first + k * spacing + KICK_RISE + KICK_WIDTH / 2 for k in range(kicks)]
    return lines, times


def vco_sensitivity(bench, band, vctrl, f_vco, mode):
    """Phase per unit charge of each stage, kicked on both outputs at once: with opposite charges
    (mode dif) or equal ones (mode sum). Taking the two modes apiece keeps the small common-mode
    sensitivity from being a difference of two large interpolated curves."""
    period = 1 / f_vco
    spacing = (3 + 1 / VCO_KICKS) * period
    first = 4e-9
    sign = -1 if mode == "dif" else 1
    targets = [[(f"xvco.p{k}", 1), (f"xvco.n{k}", sign)] for k in (1, 2, 3)]
    lines = bench.head(f"oscillator kicked at its ring nodes, {mode} mode") + bench.bias(skip=("ivco",))
    lines += [f"vvctrl vctrl_source 0 {vctrl:.5f}", "rvctrl vctrl_source vctrl 1k", bench.vco("vctrl")]
    lines += bench.bits("b", band, 5)
    lines += [f"cload_outp outp 0 {VCO_LOAD}", f"cload_outn outn 0 {VCO_LOAD}",
              "ikick outp 0 pulse(0 0.5m 0 20p 20p 100p 1)"]
    kicks, times = kick_sources(targets, VCO_KICKS, first, spacing, VCO_KICK_CURRENT)
    lines += kicks
    stop = first + VCO_KICKS * spacing + 2 * period

    # bias points spread over the cycle before the first kick
    moments = [first - 1.5 * period + j * period / BIAS_POINTS for j in range(BIAS_POINTS)]
    internal = bench.deck_nodes(lines)
    name = f"vco_kicks_{mode}"
    control = [f"tran 2p {stop * 1e12:.0f}p 0 4p", f"wrdata {name}.txt v(outp)-v(outn) v(outp)"]
    output = bench.run(name, bench.finish(lines, control + sample_control(internal, moments)))
    samples = read_samples(output, internal, BIAS_POINTS)

    time_axis, (difference, single) = pn.read_wave(bench.path(f"{name}.txt"), 2)
    rising = [edge for edge in pn.crossings(time_axis, difference, 0.0, "rise") if edge > 2e-9]
    falling = [edge for edge in pn.crossings(time_axis, difference, 0.0, "fall") if edge > 2e-9]
    charge = VCO_KICK_CURRENT * (KICK_WIDTH + KICK_RISE)
    delays, fitted, residual = pn.kick_fit([rising, falling], times, guard=1.5 * period)
    reference = max(edge for edge in rising if edge < first)
    phases = pn.kick_phases(times, reference, fitted, delays)
    gains = pn.sensitivity(delays, fitted, charge)
    curves = {}
    for index in range(3):
        curves[index + 1] = [(phases[k], gains[k]) for k in range(index, VCO_KICKS, len(targets))]
    window = [k for k in range(len(time_axis)) if reference - 2 * fitted < time_axis[k] < reference]
    swing = max(single[k] for k in window) - min(single[k] for k in window)
    node_swing = max(row["xvco.p1"] for row in samples) - min(row["xvco.p1"] for row in samples)
    return {"curves": curves, "period": fitted, "residual": residual, "samples": samples, "charge": charge,
            "bias_phases": [((moment - reference) / fitted) % 1.0 for moment in moments],
            "output_swing": swing, "node_swing": node_swing,
            "output_level": pn.average(time_axis, single, reference - 2 * fitted, reference)}


def vco_noise(bench, band, vctrl, samples):
    """Short-circuit noise of each stage's sum and difference current at each bias point with the
    bias line held, the line's own noise, and the capacitance of a ring node. Each bias point is its own run, started from the kick run's
    node voltages, because one operating point walking to the next stalled."""
    names = [f"{side}{k}" for k in (1, 2, 3) for side in "pn"]
    spectra = []
    capacitance = None
    for j, sample in enumerate(samples):
        lines = bench.head("oscillator noise at a bias point of its cycle") + bench.bias(skip=("ivco",))
        lines += [f"vvctrl vctrl 0 {vctrl:.5f}", bench.vco("vctrl")] + bench.bits("b", band, 5)
        lines += [f"cload_outp outp 0 {VCO_LOAD}", f"cload_outn outn 0 {VCO_LOAD}"]
        lines += ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
        for name in names:
            lines.append(f"vhold_{name} xvco.{name} 0 dc {sample['xvco.' + name]:.6f} ac {1 if name == 'p1' else 0}")
        lines += [f"vhold_ivco ivco 0 dc {sample['ivco']:.6f}", "hsense_ivco sense_ivco 0 vhold_ivco 1"]
        for k in (1, 2, 3):
            lines += [f"hsense_p{k} sense_p{k} 0 vhold_p{k} 1", f"hsum_{k} sum{k} sense_p{k} vhold_n{k} 1",
                      f"hdif_{k} dif{k} sense_p{k} vhold_n{k} -1"]
        control = []
        if j == 0:
            control += ["ac lin 1 1e9 1e9", "let c_p1 = imag(-i(vhold_p1)) / (2 * pi * 1e9)",
                        "print c_p1 > vco_node_c.txt", "destroy all",
                        f"noise v(sense_ivco) vdummy {NOISE_SWEEP}", "setplot noise1",
                        "wrdata vco_bias_line_noise.txt onoise_spectrum", "destroy all"]
        for mode in ("sum", "dif"):
            for k in (1, 2, 3):
                control += [f"noise v({mode}{k}) vdummy {NOISE_SWEEP}", "setplot noise1",
                            f"wrdata vco_noise_{j}_{mode}{k}.txt onoise_spectrum", "destroy all"]
        bench.run(f"vco_noise_{j}", bench.finish(lines, control, sample=sample))
        if j == 0:
            capacitance = values(bench.path("vco_node_c.txt")).get("c_p1")
            if capacitance is None:
                raise pn.NoiseError("no node capacitance in vco_node_c.txt")
        spectra.append({f"{mode}{k}": read_density(bench.path(f"vco_noise_{j}_{mode}{k}.txt"))
                        for mode in ("sum", "dif") for k in (1, 2, 3)})
    line = read_density(bench.path("vco_bias_line_noise.txt"))
    return spectra, line, pn.positive(capacitance, "node capacitance")


def read_density(path):
    frequencies, densities = pn.read_spectrum(path)
    return frequencies, [d * d for d in densities]


def vco_phase(offsets, modes, spectra):
    """Free-running phase density at 1.2 GHz. A stage's outputs move the phase by
    h_sum (i_p + i_n) / 2 + h_dif (i_p - i_n) / 2, with h_sum and h_dif the phase per unit charge
    of the sum and difference kicks."""
    points = []
    for j, spectrum in enumerate(spectra):
        point = []
        for mode in ("sum", "dif"):
            x = modes[mode]["bias_phases"][j]
            for k in (1, 2, 3):
                gain = 0.5 * pn.periodic(modes[mode]["curves"][k], x)
                point.append((gain, *spectrum[f"{mode}{k}"]))
        points.append(point)
    return pn.free_phase(offsets, points, WHITE_AT)


# divider ring sensitivity, locked to 1.2 GHz

def ring_deck_lines(bench, title):
    """The ring with its bias, injected through the oscillator's 600 Ohm output resistance."""
    lines = bench.head(title) + bench.bias(skip=("vddr", "vinj"))
    lines += bench.ring() + bench.bits("t", RING_TRIM, 5)
    return lines + ["rinj_p inj_source_p injp 600", "rinj_n inj_source_n injn 600",
                    "cw_injp injp 0 25f", "cw_injn injn 0 25f"]


def ring_sensitivity(bench, swing, level):
    period = 2 / F_VCO
    spacing = (2 + 1 / RING_KICKS) * period
    first = 12e-9
    nodes = ["xilfd.n1", "xilfd.n2", "xilfd.n3"]
    lines = ring_deck_lines(bench, "divider ring kicked at its nodes, locked")
    amplitude = swing / 2
    lines += [f"vinj_p inj_source_p 0 sin({level:.4f} {amplitude:.4f} {F_VCO:.6e} 0 0 0)",
              f"vinj_n inj_source_n 0 sin({level:.4f} {amplitude:.4f} {F_VCO:.6e} 0 0 180)"]
    kicks, times = kick_sources([[(node, 1)] for node in nodes], RING_KICKS, first, spacing, RING_KICK_CURRENT)
    lines += kicks
    stop = first + RING_KICKS * spacing + 2 * period
    moments = [first - 1.5 * period + j * period / BIAS_POINTS for j in range(BIAS_POINTS)]
    internal = ["injp", "injn", "xilfd.n1", "xilfd.n2", "xilfd.n3"]
    control = [f"tran 2p {stop * 1e12:.0f}p 0 8p",
               "wrdata ring_kicks.txt v(xilfd.n1) v(xilfd.n2) v(xilfd.n3)"]
    output = bench.run("ring_kicks", bench.finish(lines, control + sample_control(internal, moments)))
    samples = read_samples(output, internal, BIAS_POINTS)

    time_axis, columns = pn.read_wave(bench.path("ring_kicks.txt"), 3)
    settle = first - 4 * period
    series = []
    for column in columns:
        mean = pn.average(time_axis, column, settle, settle + 2 * period)
        for direction in ("rise", "fall"):
            series.append([edge for edge in pn.crossings(time_axis, column, mean, direction) if edge > settle])
    before = [edge for edge in series[0] if edge < first]
    if len(before) < 3:
        raise pn.NoiseError(f"the ring gives {len(before)} rising edges before the first kick")
    measured = (before[-1] - before[0]) / (len(before) - 1)
    if abs(measured / period - 1) > 2e-3:
        raise pn.NoiseError(f"the ring runs at {1 / measured:.5g} Hz against {1 / period:.5g} Hz, not locked")
    charge = RING_KICK_CURRENT * (KICK_WIDTH + KICK_RISE)
    delays, decay, residual = pn.locked_kicks(series, times, period, spacing, 0.05e-9, 20e-9)
    reference = max(edge for edge in series[0] if edge < first)
    phases = pn.kick_phases(times, reference, period)
    gains = pn.sensitivity(delays, period, charge)
    curves = {}
    for index, node in enumerate(nodes):
        curves[node] = [(phases[k], gains[k]) for k in range(index, RING_KICKS, len(nodes))]
    return {"curves": curves, "decay": decay, "residual": residual, "samples": samples, "charge": charge,
            "period": period, "bias_phases": [((moment - reference) / period) % 1.0 for moment in moments]}


def ring_noise(bench, sensitivity):
    """Short-circuit noise of each ring node at each bias point. The bias cell's own operating
    point guides these runs alone: with the kick run's node voltages as nodesets as well, the bias
    core's HBTs went to a NaN temperature and every stepping method failed."""
    names = ["n1", "n2", "n3"]
    spectra = []
    for j, sample in enumerate(sensitivity["samples"]):
        lines = ring_deck_lines(bench, "divider ring noise at a bias point of its cycle")
        lines += [f"vinj_p inj_source_p 0 dc {sample['injp']:.6f}", f"vinj_n inj_source_n 0 dc {sample['injn']:.6f}"]
        lines += ["vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
        for name in names:
            lines += [f"vhold_{name} xilfd.{name} 0 dc {sample['xilfd.' + name]:.6f}",
                      f"hsense_{name} sense_{name} 0 vhold_{name} 1"]
        control = []
        for name in names:
            control += [f"noise v(sense_{name}) vdummy {NOISE_SWEEP}", "setplot noise1",
                        f"wrdata ring_noise_{j}_{name}.txt onoise_spectrum", "destroy all"]
        bench.run(f"ring_noise_{j}", bench.finish(lines, control))
        spectra.append({name: read_density(bench.path(f"ring_noise_{j}_{name}.txt")) for name in names})
    return spectra


def ring_phase(offsets, sensitivity, spectra):
    points = []
    for x, spectrum in zip(sensitivity["bias_phases"], spectra):
        points.append([(pn.periodic(sensitivity["curves"][f"xilfd.{name}"], x), *spectrum[name])
                       for name in ("n1", "n2", "n3")])
    return pn.free_phase(offsets, points, WHITE_AT)


# pump and filter

def pump_filter(bench, code, band, vctrl):
    """Pump current, the pump's and the filter's noise into vctrl, and the admittance at vctrl."""
    lines = bench.head("pump and filter at the lock point") + bench.bias(skip=("icp", "ivco"))
    lines += bench.bits("c", code, 4) + bench.bits("b", band, 5)
    for net, level in (("up", 0), ("upb", "{vdd}"), ("dn", 0), ("dnb", "{vdd}"), ("pre", 0)):
        lines += bench.logic(net, level)
    lines.append(bench.place("xpump", "charge_pump", {
        "vddh": "vddh", "vdd": "vdd", "gnd": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "iref": "icp",
        "c0": "c0", "c1": "c1", "c2": "c2", "c3": "c3", "pre": "pre", "vpre": "vpre", "vctrl": "vctrl_pump"}))
    lines.append(bench.place("xfilter", "loop_filter", {"vctrl": "vctrl_filter", "gnd": "0"}))
    lines += [bench.vco("vctrl_vco"), f"cload_outp outp 0 {VCO_LOAD}", f"cload_outn outn 0 {VCO_LOAD}"]
    lines += [f"vhold_pump vctrl_pump 0 dc {vctrl:.5f} ac 1", f"vhold_filter vctrl_filter 0 dc {vctrl:.5f} ac 1",
              f"vhold_vco vctrl_vco 0 dc {vctrl:.5f} ac 1",
              "hsense_pump sense_pump 0 vhold_pump 1", "hsense_filter sense_filter 0 vhold_filter 1",
              "vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k"]
    vdd = bench.vdd
    frequencies = (1e4, 1e6, 1e8)
    control = []
    for f in frequencies:
        control += [f"ac lin 1 {f:g} {f:g}"]
        for name in ("filter", "pump", "vco"):
            control += [f"let g_{name} = real(-i(vhold_{name}))", f"let b_{name} = imag(-i(vhold_{name}))",
                        f"print g_{name} b_{name} > ac_{name}_{f:g}.txt"]
        control.append("destroy all")
    control += [f"noise v(sense_filter) vdummy {NOISE_SWEEP}", "setplot noise1",
                "wrdata filter_noise.txt onoise_spectrum", "destroy all"]
    control += [f"noise v(sense_pump) vdummy {NOISE_SWEEP}", "setplot noise1",
                "wrdata pump_idle_noise.txt onoise_spectrum", "destroy all"]
    control += [f"alter vsource_up dc={vdd}", "alter vsource_upb dc=0", "op", "print i(vhold_pump) > pump_up.txt",
                "destroy all"]
    control += ["alter vsource_up dc=0", f"alter vsource_upb dc={vdd}", f"alter vsource_dn dc={vdd}",
                "alter vsource_dnb dc=0", "op", "print i(vhold_pump) > pump_dn.txt", "destroy all"]
    control += [f"alter vsource_up dc={vdd}", "alter vsource_upb dc=0",
                f"noise v(sense_pump) vdummy {NOISE_SWEEP}", "setplot noise1",
                "wrdata pump_on_noise.txt onoise_spectrum", "destroy all"]
    bench.run("pump_filter", bench.finish(lines, control))

    admittance = {}
    for name in ("filter", "pump", "vco"):
        admittance[name] = []
        for f in frequencies:
            found = values(bench.path(f"ac_{name}_{f:g}.txt"))
            if f"g_{name}" not in found or f"b_{name}" not in found:
                raise pn.NoiseError(f"no admittance of {name} at {f:g} Hz")
            admittance[name].append(complex(found[f"g_{name}"], found[f"b_{name}"]))
    currents = []
    for name in ("pump_up", "pump_dn"):
        found = values(bench.path(name + ".txt"))
        if not found:
            raise pn.NoiseError(f"no current in {name}.txt")
        currents.append(abs(list(found.values())[0]))
    spectra = {}
    for name in ("filter_noise", "pump_idle_noise", "pump_on_noise"):
        f, d = pn.read_spectrum(bench.path(name + ".txt"))
        spectra[name] = (f, [x * x for x in d])
    return frequencies, admittance, currents, spectra


def write_sensitivity(path, result):
    with open(path, "w") as handle:
        handle.write("node,phase_cycles,rad_per_fc\n")
        for node, curve in result["curves"].items():
            for phase, gain in sorted(curve):
                handle.write(f"{node},{phase:.4f},{gain * 1e-15:.5g}\n")


def main():
    started = time.time()
    bench = Bench()
    print("# estimate from simulated sensitivities and device noise; no transient here carries noise")

    bias = bias_point(bench)
    vpre = bias["vpre"]
    band, vctrl, kvco = lock_point(bench, vpre)
    print(f"band_code = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")

    modes = {mode: vco_sensitivity(bench, band, vctrl, F_VCO, mode) for mode in ("dif", "sum")}
    oscillator = modes["dif"]
    for mode, result in modes.items():
        for stage, curve in result["curves"].items():
            peak = max(abs(gain) for _, gain in curve)
            print(f"vco_isf_{mode}_peak_rad_per_fc_stage{stage} = {peak * 1e-15:.4g}")
        print(f"vco_kick_fit_{mode}_residual_ps = {result['residual'] * 1e12:.4f}")
    spectra, line_noise, capacitance = vco_noise(bench, band, vctrl, oscillator["samples"])
    pushing = bias_pushing(bench, band, vctrl)
    print(f"bias_pushing_mhz_per_ua = {pushing / 1e12:.4f}")
    charge_max = capacitance * oscillator["node_swing"]
    peak = max(abs(gain) for curve in oscillator["curves"].values() for _, gain in curve)
    print(f"vco_node_c_ff = {capacitance * 1e15:.1f}")

    # a difference kick of q moves both outputs of a stage, so it stands for a single-ended one of 2 q
    print(f"vco_isf_peak = {peak * charge_max / 2:.3f}")
    for mode, result in modes.items():
        write_sensitivity(bench.path(f"vco_isf_{mode}.csv"), result)

    swing, level = oscillator["output_swing"], oscillator["output_level"]
    print(f"injection_swing_v = {swing:.3f}")
    ring = ring_sensitivity(bench, swing, level)
    for node, curve in ring["curves"].items():
        peak = max(abs(gain) for _, gain in curve)
        print(f"ring_isf_peak_rad_per_fc_{node.split('.')[-1]} = {peak * 1e-15:.4g}")
    print(f"ring_return_ns = {ring['decay'] * 1e9:.3f}")
    print(f"ring_pole_mhz = {1 / (2 * math.pi * ring['decay']) / 1e6:.1f}")
    print(f"ring_kick_fit_residual_ps = {ring['residual'] * 1e12:.4f}")
    write_sensitivity(bench.path("ring_isf.csv"), ring)
    ring_spectra = ring_noise(bench, ring)

    code = pump_code(band)
    frequencies, admittance, currents, pump_spectra = pump_filter(bench, code, band, vctrl)
    r1, c1, c2_cell = pn.filter_fit(frequencies, admittance["filter"])
    extra = sum(admittance[name][1].imag / (2 * math.pi * frequencies[1]) for name in ("pump", "vco"))
    c2 = c2_cell + extra + 20e-15
    icp = sum(currents) / 2
    parameters = {"icp": icp, "kvco": kvco, "n": RATIO, "r1": r1, "c1": c1, "c2": c2, "period": 1 / F_REF,
                  "pole": 1 / (2 * math.pi * ring["decay"])}
    bandwidth, margin = pn.crossover(parameters)
    print(f"pump_code = {code}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"filter_r1_kohm = {r1 / 1e3:.3f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"bandwidth_mhz_estimate = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg_estimate = {margin:.1f}")

    # phase densities at the phases, rad^2/Hz
    offsets = pn.offsets()
    nodes_free = vco_phase(offsets, modes, spectra)
    line_free = [pushing ** 2 * pn.loglog(*line_noise, f) / f ** 2 for f in offsets]
    vco_free = [a + b for a, b in zip(nodes_free, line_free)]
    ring_free = ring_phase(offsets, ring, ring_spectra)
    floor_reference = 2 * 10 ** (REFERENCE_FLOOR / 10)
    floor_dividers = 2 * 10 ** (DIVIDER_FLOOR / 10)
    duty = PUMP_ON * F_REF
    sources = {name: [] for name in ("oscillator", "pump_filter", "reference", "dividers", "ring")}
    oscillator_gains = []
    for index, f in enumerate(offsets):
        gain = pn.transfers(parameters, f)
        oscillator_gains.append(gain["oscillator"] ** 2)
        idle = pn.loglog(*pump_spectra["pump_idle_noise"], f)
        on = pn.loglog(*pump_spectra["pump_on_noise"], f)
        current = idle + duty * max(on - idle, 0.0) + pn.loglog(*pump_spectra["filter_noise"], f)
        sources["oscillator"].append(gain["oscillator"] ** 2 * vco_free[index])
        sources["ring"].append(gain["ring"] ** 2 * ring_free[index])
        sources["pump_filter"].append(gain["current"] ** 2 * current)
        sources["reference"].append(gain["reference"] ** 2 * floor_reference)
        sources["dividers"].append(gain["dividers"] ** 2 * floor_dividers)
    total = [sum(sources[name][k] for name in sources) for k in range(len(offsets))]
    levels = {name: [pn.dbc(value) for value in column] for name, column in sources.items()}
    levels["total"] = [pn.dbc(value) for value in total]
    levels["oscillator_free"] = [pn.dbc(value / 4) for value in vco_free]
    levels["ring_free"] = [pn.dbc(value) for value in ring_free]
    levels["oscillator_bias_line"] = [pn.dbc(value * gain) for value, gain in zip(line_free, oscillator_gains)]
    pn.write_levels(bench.path("phase_noise.csv"), offsets, levels)

    jitters = {name: pn.jitter(offsets, levels[name], F_OUT) for name in sources}
    overall = pn.jitter(offsets, levels["total"], F_OUT)
    for name in sources:
        print(f"jitter_{name}_ps = {jitters[name] * 1e12:.4f}")
    print(f"jitter_oscillator_bias_line_ps = {pn.jitter(offsets, levels['oscillator_bias_line'], F_OUT) * 1e12:.4f}")
    for name in sources:
        print(f"share_{name}_pct = {100 * jitters[name] ** 2 / overall ** 2:.1f}")
    for f_point in (1e5, 1e6, 1e7):
        index = min(range(len(offsets)), key=lambda k: abs(offsets[k] - f_point))
        print(f"phase_noise_{f_point / 1e6:g}mhz_dbc = {levels['total'][index]:.1f}")
    print(f"spice_cpu_s = {bench.seconds:.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")
    print(f"jitter_ps = {overall * 1e12:.4f}")
    report_processor_time()


def report_processor_time():
    """This process's processor time with that of the ngspice runs it waited for."""
    used = os.times()
    total = used.user + used.system + used.children_user + used.children_system
    print(f"processor_min = {total / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except pn.NoiseError as problem:
        print(f"noise: {problem}", file=sys.stderr)
        report_processor_time()
        sys.exit(1)
