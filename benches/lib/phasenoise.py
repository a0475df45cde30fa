"""Phase noise arithmetic of the noise bench: edges, impulse sensitivity, device noise, loop transfers."""
import cmath
import math

OFFSET_LOW = 10e3
OFFSET_HIGH = 15e6


class NoiseError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise NoiseError(f"{what} is not a number: {text!r}") from None
    if math.isnan(value) or math.isinf(value):
        raise NoiseError(f"{what} is not finite: {text!r}")
    return value


def positive(value, what):
    if not value > 0:
        raise NoiseError(f"{what} must be positive, not {value!r}")
    return value


# waveforms

def read_wave(path, count):
    """Columns of an ngspice wrdata file: the first time column and count vectors."""
    try:
        handle = open(path)
    except OSError:
        raise NoiseError(f"no data file {path}") from None
    time = []
    columns = [[] for _ in range(count)]
    with handle:
        for line_number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise NoiseError(f"{path} line {line_number} has {len(fields)} fields, expected {2 * count}")
            values = [number(field, f"{path} line {line_number}") for field in fields]
            if time and values[0] < time[-1]:
                raise NoiseError(f"{path} line {line_number} goes back in time")
            time.append(values[0])
            for k in range(count):
                columns[k].append(values[2 * k + 1])
    if len(time) < 2:
        raise NoiseError(f"{path} holds no waveform")
    return time, columns


def crossings(time, values, level, direction="rise"):
    if len(time) != len(values):
        raise NoiseError(f"{len(time)} times against {len(values)} values")
    if direction not in ("rise", "fall"):
        raise NoiseError(f"direction must be rise or fall, not {direction}")
    result = []
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if direction == "rise":
            hit = before < level <= after
        else:
            hit = before > level >= after
        if hit:
            result.append(time[k - 1] + (level - before) / (after - before) * (time[k] - time[k - 1]))
    return result


def average(time, values, start, stop):
    """Trapezoidal time average over a window inside the waveform."""
    if not stop > start:
        raise NoiseError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise NoiseError("averaging window outside the waveform")
    area = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        v0 = at(time, values, t0)
        v1 = at(time, values, t1)
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise NoiseError(f"{t} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - time[low]) / span


# least squares

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise NoiseError("singular least-squares system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(column + 1, size):
            factor = rows[k][column] / rows[column][column]
            if factor:
                for j in range(column, size + 1):
                    rows[k][j] -= factor * rows[column][j]
    result = [0.0] * size
    for k in reversed(range(size)):
        total = rows[k][size] - sum(rows[k][j] * result[j] for j in range(k + 1, size))
        result[k] = total / rows[k][k]
    return result


def least_squares(design, targets):
    """Coefficients and the rms residual; columns are scaled to keep the normal equations sane."""
    count = len(design[0])
    if len(design) < count:
        raise NoiseError(f"{len(design)} equations for {count} unknowns")
    scales = []
    for j in range(count):
        size = math.sqrt(sum(row[j] ** 2 for row in design))
        if size == 0:
            raise NoiseError(f"unknown {j} appears in no equation")
        scales.append(size)
    scaled = [[row[j] / scales[j] for j in range(count)] for row in design]
    normal = [[sum(row[i] * row[j] for row in scaled) for j in range(count)] for i in range(count)]
    right = [sum(row[i] * target for row, target in zip(scaled, targets)) for i in range(count)]
    coefficients = [value / scale for value, scale in zip(solve(normal, right), scales)]
    residuals = [target - sum(c * x for c, x in zip(coefficients, row)) for row, target in zip(design, targets)]
    return coefficients, math.sqrt(sum(r * r for r in residuals) / len(residuals))


# impulse sensitivity

def kick_fit(series, kicks, period=None, guard=0.0):
    """Edge delay caused by each kick of a free-running oscillator, whose delays stay.

    series: lists of edge times, one list for each kind of edge (its own offset)
    kicks: kick times in order
    period: the unperturbed period, fitted when None
    guard: edges this close after a kick are left out, since the kick lands inside them

    Returns the delays (seconds, positive late), the period and the rms residual.
    """
    if not kicks:
        raise NoiseError("no kicks")
    if kicks != sorted(kicks):
        raise NoiseError("kicks are not in time order")
    series = [list(edges) for edges in series if edges]
    if not series:
        raise NoiseError("no edges")
    for edges in series:
        if edges != sorted(edges):
            raise NoiseError("edges are not in time order")
    if period is None:
        rough = min(edges[1] - edges[0] for edges in series if len(edges) > 1)
    else:
        rough = positive(period, "period")
    base = len(series) + (1 if period is None else 0)
    count = base + len(kicks)
    design = []
    targets = []
    for index, edges in enumerate(series):
        first = edges[0]
        for edge in edges:
            if any(0.0 <= edge - kick < guard for kick in kicks):
                continue
            cycle = round((edge - first) / rough)
            row = [0.0] * count
            row[index] = 1.0
            if period is None:
                row[len(series)] = cycle
                target = edge - first
            else:
                target = edge - first - cycle * period
            for k, kick in enumerate(kicks):
                if edge > kick:
                    row[base + k] = 1.0
            design.append(row)
            targets.append(target)
    coefficients, residual = least_squares(design, targets)
    fitted = coefficients[len(series)] if period is None else period
    return coefficients[base:], fitted, residual


def locked_kicks(series, kicks, period, spacing, low, high, steps=60):
    """Edge delay at each kick of a locked oscillator, whose delay dies away, and the time
    constant of that return.

    Each edge's delay is taken against a straight line from the last edge of its kind before the
    kick to the last one before the next kick, so that a lock still settling does not count. The
    delays of every kind of edge then fit A_k exp(-(t - t_k) / decay), with one decay for all kicks.
    """
    positive(period, "period")
    positive(spacing, "kick spacing")
    if not kicks or kicks != sorted(kicks):
        raise NoiseError("kicks missing or out of order")
    excess = [[] for _ in kicks]
    for edges in series:
        if not edges:
            continue
        if edges != sorted(edges):
            raise NoiseError("edges are not in time order")
        first = edges[0]
        residuals = [(edge, edge - first - round((edge - first) / period) * period) for edge in edges]
        for k, kick in enumerate(kicks):
            before = [pair for pair in residuals if pair[0] < kick]
            after = [pair for pair in residuals if kick < pair[0] < kick + spacing]
            if not before or len(after) < 2:
                continue
            (t0, d0), (t1, d1) = before[-1], after[-1]
            for edge, delay in after[:-1]:
                line = d0 + (d1 - d0) * (edge - t0) / (t1 - t0)
                excess[k].append((edge - kick, delay - line))
    for k, points in enumerate(excess):
        if not points:
            raise NoiseError(f"kick {k} has no edges to measure")
    best = None
    for step in range(steps + 1):
        decay = low * (high / low) ** (step / steps)
        sizes = []
        error = 0.0
        for points in excess:
            shape = [math.exp(-since / decay) for since, _ in points]
            size = sum(x * y for x, (_, y) in zip(shape, points)) / sum(x * x for x in shape)
            sizes.append(size)
            error += sum((y - size * x) ** 2 for x, (_, y) in zip(shape, points))
        if best is None or error < best[2]:
            best = (decay, sizes, error)
    if best[0] in (low, high):
        raise NoiseError(f"the return time constant sits at the edge of {low:.3g} to {high:.3g} s")
    count = sum(len(points) for points in excess)
    return best[1], best[0], math.sqrt(best[2] / count)


def kick_phases(kicks, reference, period, delays=None):
    """Phase of each kick in cycles (0 to 1) after the reference edge, following earlier delays."""
    phases = []
    moved = 0.0
    for k, kick in enumerate(kicks):
        phases.append(((kick - reference - moved) / period) % 1.0)
        if delays is not None:
            moved += delays[k]
    return phases


def sensitivity(delays, period, charge):
    """Phase moved per unit charge, rad/C; an early edge is a phase advance."""
    positive(charge, "kick charge")
    return [-2.0 * math.pi * delay / period / charge for delay in delays]


def periodic(points, x):
    """Linear interpolation of {phase: value} on a cycle."""
    if not points:
        raise NoiseError("no points to interpolate")
    ordered = sorted((phase % 1.0, value) for phase, value in points)
    x %= 1.0
    extended = [(ordered[-1][0] - 1.0, ordered[-1][1])] + ordered + [(ordered[0][0] + 1.0, ordered[0][1])]
    for (x0, y0), (x1, y1) in zip(extended, extended[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise NoiseError(f"phase {x} not bracketed")


# device noise

def read_spectrum(path):
    """Frequency and density columns of ngspice wrdata of a noise spectrum (per root hertz)."""
    time, columns = read_wave(path, 1)
    frequencies, densities = time, columns[0]
    for f, d in zip(frequencies, densities):
        positive(f, f"frequency in {path}")
        if d < 0:
            raise NoiseError(f"{path} gives a negative density at {f} Hz")
    return frequencies, densities


def loglog(frequencies, values, f):
    """Interpolation in log frequency and log value; outside the table the end values hold."""
    if len(frequencies) != len(values) or not frequencies:
        raise NoiseError("a spectrum needs as many values as frequencies")
    if f <= frequencies[0]:
        return values[0]
    if f >= frequencies[-1]:
        return values[-1]
    for k in range(1, len(frequencies)):
        if frequencies[k] >= f:
            f0, f1 = frequencies[k - 1], frequencies[k]
            v0, v1 = max(values[k - 1], 1e-300), max(values[k], 1e-300)
            weight = math.log(f / f0) / math.log(f1 / f0)
            return math.exp(math.log(v0) + weight * (math.log(v1) - math.log(v0)))
    return values[-1]


def free_phase(offsets, points, white_at):
    """Free-running phase density (rad^2/Hz) from the noise currents at an oscillator's nodes.

    points: for each bias point, spread evenly over the cycle, a list over the nodes of
    (sensitivity rad/C, frequencies, densities A^2/Hz). Above its value at white_at a node's
    density is slow against the cycle: it is taken as one source common to every node (the bias
    line feeds every stage), so each node adds its cycle mean of sensitivity times noise
    amplitude with its sign. The white part of each node adds in power.
    """
    if not points:
        raise NoiseError("no bias points")
    nodes = len(points[0])
    if nodes == 0 or any(len(point) != nodes for point in points):
        raise NoiseError("every bias point needs the same nodes")
    count = len(points)
    white = 0.0
    for point in points:
        for gain, frequencies, densities in point:
            white += gain * gain * loglog(frequencies, densities, white_at)
    white /= count
    result = []
    for f in offsets:
        slow = 0.0
        for point in points:
            for gain, frequencies, densities in point:
                excess = loglog(frequencies, densities, f) - loglog(frequencies, densities, white_at)
                slow += gain * math.sqrt(max(excess, 0.0))
        slow /= count
        result.append((slow * slow + white) / (2.0 * math.pi * f) ** 2)
    return result


# loop

def open_loop(parameters, f):
    """L(s) with the fitted pump current, oscillator gain (Hz/V), R1 C1 C2, N, the reference
    sampling delay and the divider ring's tracking pole."""
    for name in ("icp", "kvco", "n", "r1", "c1", "c2", "period", "pole"):
        if name not in parameters:
            raise NoiseError(f"the open loop needs {name}")
        positive(parameters[name], name)
    s = 2j * math.pi * f
    impedance = filter_impedance(parameters, f)
    return (parameters["icp"] / (2 * math.pi) * impedance * 2 * math.pi * parameters["kvco"] / s / parameters["n"]
            * cmath.exp(-s * parameters["period"] / 2) * ring_tracking(parameters, f))


def filter_impedance(parameters, f):
    s = 2j * math.pi * f
    branch = parameters["r1"] + 1 / (s * parameters["c1"])
    return 1 / (1 / branch + s * parameters["c2"])


def ring_tracking(parameters, f):
    return 1 / (1 + 1j * f / parameters["pole"])


def transfers(parameters, f):
    """Gains to the phases at half the oscillator rate, for each source's phase or current.

    reference and dividers: phase at the reference rate; oscillator: its free-running phase;
    ring: the ring's free-running phase; current: A into vctrl (rad/A)."""
    loop = open_loop(parameters, f)
    tracking = ring_tracking(parameters, f)
    scale = parameters["n"] / 2
    s = 2j * math.pi * f
    current = tracking / 2 * filter_impedance(parameters, f) * 2 * math.pi * parameters["kvco"] / s
    return {
        "reference": abs(scale * loop / (1 + loop)),
        "dividers": abs(scale * loop / (1 + loop)),
        "oscillator": abs(tracking / 2 / (1 + loop)),
        "ring": abs((1 - tracking) / (1 + loop)),
        "current": abs(current / (1 + loop)),
    }


def crossover(parameters, low=1e3, high=1e9):
    if not abs(open_loop(parameters, low)) > 1 > abs(open_loop(parameters, high)):
        raise NoiseError(f"the open loop does not cross unity between {low} and {high} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop(parameters, middle)) > 1:
            low = middle
        else:
            high = middle
    f = math.sqrt(low * high)
    return f, 180 + math.degrees(cmath.phase(open_loop(parameters, f)))


def filter_fit(frequencies, admittances):
    """Series R1 C1 with shunt C2 from complex admittances at a low, a middle and a high frequency."""
    if len(frequencies) != 3 or len(admittances) != 3:
        raise NoiseError("the filter needs three frequencies and three admittances")
    f_low, f_mid, f_high = frequencies
    if not f_low < f_mid < f_high:
        raise NoiseError("filter frequencies must rise")
    w_low, w_mid, w_high = (2 * math.pi * f for f in frequencies)
    y_low, y_mid, y_high = admittances
    c1 = y_low.imag / w_low
    if c1 <= 0:
        raise NoiseError(f"the filter shows no capacitance at {f_low} Hz")
    c2 = 0.0
    r1 = 0.0
    for _ in range(50):
        branch = 1 / (y_mid - 1j * w_mid * c2)
        r1 = branch.real
        if r1 <= 0:
            raise NoiseError(f"the filter shows no series resistance at {f_mid} Hz")
        low_branch = 1 / (y_low - 1j * w_low * c2)
        if low_branch.imag >= 0:
            raise NoiseError("the series branch is not capacitive")
        c1 = -1 / (w_low * low_branch.imag)
        series = 1 / (r1 + 1 / (1j * w_high * c1))
        c2 = (y_high.imag - series.imag) / w_high
    if c1 <= 0 or c2 < 0:
        raise NoiseError(f"the filter fit gives C1 {c1} and C2 {c2}")
    return r1, c1, c2


# integration

def offsets(per_decade=20, low=OFFSET_LOW, high=OFFSET_HIGH):
    count = int(math.ceil(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


def dbc(density):
    """Single-sideband level in dBc/Hz of a one-sided phase density in rad^2/Hz."""
    return 10 * math.log10(max(density, 1e-300) / 2)


def jitter(frequencies, levels, carrier, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Rms jitter (s) from single-sideband levels (dBc/Hz), integrated from low to high by the
    trapezoid rule in log-log, which is exact for a power law between points."""
    positive(carrier, "carrier")
    if len(frequencies) != len(levels):
        raise NoiseError(f"{len(frequencies)} frequencies against {len(levels)} levels")
    if len(frequencies) < 2:
        raise NoiseError("a spectrum needs two points at least")
    for k in range(1, len(frequencies)):
        if not frequencies[k] > frequencies[k - 1]:
            raise NoiseError("spectrum frequencies must rise")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    power = 0.0
    for k in range(1, len(frequencies)):
        f0, f1 = max(frequencies[k - 1], low), min(frequencies[k], high)
        if f1 <= f0:
            continue
        a0 = 10 ** (levels[k - 1] / 10)
        a1 = 10 ** (levels[k] / 10)
        x0, x1 = frequencies[k - 1], frequencies[k]
        slope = math.log(a1 / a0) / math.log(x1 / x0)
        level0 = a0 * (f0 / x0) ** slope
        if abs(slope + 1) < 1e-9:
            power += level0 * f0 * math.log(f1 / f0)
        else:
            power += level0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(2 * power) / (2 * math.pi * carrier)


def read_levels(path):
    """A spectrum file: a heading line 'offset_hz,<name>...' then numbers; returns the
    offsets and a dict of level columns in dBc/Hz."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError:
        raise NoiseError(f"no spectrum file {path}") from None
    if not lines:
        raise NoiseError(f"{path} is empty")
    heading = lines[0].split(",")
    if heading[0] != "offset_hz" or len(heading) < 2:
        raise NoiseError(f"{path} has no heading offset_hz,...")
    columns = {name: [] for name in heading[1:]}
    frequencies = []
    for number_of_line, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(heading):
            raise NoiseError(f"{path} line {number_of_line} has {len(fields)} fields, expected {len(heading)}")
        frequencies.append(number(fields[0], f"{path} line {number_of_line}"))
        for name, field in zip(heading[1:], fields[1:]):
            columns[name].append(number(field, f"{path} line {number_of_line}"))
    return frequencies, columns


def write_levels(path, frequencies, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(",".join(["offset_hz"] + names) + "\n")
        for k, f in enumerate(frequencies):
            handle.write(",".join([f"{f:.6e}"] + [f"{columns[name][k]:.3f}" for name in names]) + "\n")
