"""Conversion readings from a transient of the delay sensor."""
import math

import numpy as np

LSB_PS = 2.0
BITS = 7


class ReadingError(ValueError):
    pass


def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or not rows:
        raise ReadingError(f"{path} has no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ReadingError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ReadingError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise ReadingError(f"{path} holds a value that is not finite")
    names = [short_name(name) for name in header]
    return {name: data[:, column] for column, name in enumerate(names)}


def short_name(name):
    """v(xs.xcore.plate_p) becomes plate_p."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise ReadingError(f"signal {name} is missing")
    return waves[key]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled(time, value, level, rising, shortest):
    """Crossings in one direction that are not undone within shortest seconds (glitches dropped)."""
    ups = crossings(time, value, level, True)
    downs = crossings(time, value, level, False)
    wanted, other = (ups, downs) if rising else (downs, ups)
    kept = []
    for moment in wanted:
        back = other[other > moment]
        if back.size == 0 or back[0] - moment >= shortest:
            kept.append(moment)
    return np.array(kept)


def first_after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise ReadingError(f"no crossing after {moment:.4g} s")
    return later[0]


def sample(time, value, moment):
    if moment < time[0] or moment > time[-1]:
        raise ReadingError(f"sample at {moment:.4g} s is outside the transient")
    return float(np.interp(moment, time, value))


def code_at(waves, moment, supply):
    code = 0
    for bit in range(BITS):
        level = sample(waves["time"], signal(waves, f"code{bit}"), moment)
        code |= (level > supply / 2) << bit
    return code


def residue_lsb(difference_start, difference_end, step):
    """Plate difference gained over the window, in reference steps.

    From k*I*T = N*2*I*tau + C*(vp - vn), the reading is k - trim minus this value.
    """
    if not step > 0:
        raise ReadingError(f"reference step {step} is not positive")
    return (difference_end - difference_start) / step


def reference_step(differences, references_now, references_next):
    """Least-squares step of the plate difference for one reference period.

    differences[m] is the change of vp - vn over cycle m sampled at a fixed phase, and the
    reference of cycle m and of cycle m + 1 each overlap that interval in part.
    """
    differences = np.asarray(differences, dtype=float)
    design = np.column_stack([np.ones_like(differences),
                              np.asarray(references_now, dtype=float),
                              np.asarray(references_next, dtype=float)])
    if differences.size < 8:
        raise ReadingError("too few cycles to fit the reference step")
    if np.ptp(design[:, 1]) == 0:
        raise ReadingError("the reference never toggles, so its step cannot be fitted")
    solution, _, rank, _ = np.linalg.lstsq(design, differences, rcond=None)
    if rank < 3:
        raise ReadingError("the reference pattern cannot separate the two overlaps")
    return float(solution[1] + solution[2])


def replica_delay(time, rep_in, rep_out, level, start, stop, inverting):
    """Mean delay from each rep_in edge to the rep_out edge it causes, both polarities."""
    delays = {True: [], False: []}
    for rising in (True, False):
        inputs = crossings(time, rep_in, level, rising)
        outputs = crossings(time, rep_out, level, rising != inverting)
        for moment in inputs[(inputs > start) & (inputs < stop)]:
            later = outputs[outputs > moment]
            if later.size:
                delays[rising].append(later[0] - moment)
    if not delays[True] or not delays[False]:
        raise ReadingError("the replica made no edge of one polarity in the window")
    return 0.5 * (np.mean(delays[True]) + np.mean(delays[False])), delays


def conversion(waves, index=0, supply=None, period=1e-9):
    """Figures of the index-th conversion: cycles, code, residue and reading."""
    time = signal(waves, "time")
    if supply is None:
        supply = float(np.max(signal(waves, "vdd")))
    half = supply / 2
    starts = crossings(time, signal(waves, "start"), half)
    if starts.size <= index:
        raise ReadingError(f"start rose {starts.size} times, conversion {index} is missing")
    start = starts[index]
    sampled = first_after(crossings(time, signal(waves, "clk_ctrl"), half), start)
    valid = first_after(crossings(time, signal(waves, "valid"), half), sampled)
    cycles = math.floor((valid - sampled) / period + 1e-6)
    code = code_at(waves, valid + 0.5 * period, supply)

    window = signal(waves, "win")
    shortest = 0.2 * period
    opened = first_after(settled(time, window, half, True, shortest), sampled)
    closed = first_after(settled(time, window, half, False, shortest), opened)
    window_cycles = round((closed - opened) / period)
    difference = signal(waves, "plate_p") - signal(waves, "plate_n")
    begin = sample(time, difference, opened)
    end = sample(time, difference, closed + 0.5 * period)

    phase = 0.3 * period
    edges = opened + phase + period * np.arange(window_cycles + 1)
    levels = np.interp(edges, time, difference)
    gate = signal(waves, "gc")
    references = np.interp(edges[:-1] - phase + 0.5 * period, time, gate) > np.max(gate) / 2
    step = reference_step(np.diff(levels)[:-1], references[:-1], references[1:])
    residue = residue_lsb(begin, end, step)
    return {
        "cycles": cycles,
        "code": code,
        "window_cycles": window_cycles,
        "residue_lsb": residue,
        "reading_lsb": code - residue,
        "step_v": step,
        "window": (opened, closed),
    }


BIAS_NODES = ("vbn", "vsw", "vcm")
BIAS_TOLERANCE = 0.01


def bias_check(waves, opened, period=1e-9):
    """Bias nodes at the operating point and over the cycle before the window opens.

    The figure counts only from a settled sensor: refuse_unsettled refuses a run in which a
    node has moved by more than 1 % from its operating point.
    """
    time = signal(waves, "time")
    if opened - period < time[0]:
        raise ReadingError("the window opens within a cycle of the transient's start")
    figures = {}
    for name in BIAS_NODES:
        value = signal(waves, name)
        start = float(value[0])
        span = (time >= opened - period) & (time <= opened)
        if np.count_nonzero(span) < 2:
            raise ReadingError(f"{name} has too few points in the cycle before the window")
        times, values = time[span], value[span]
        area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
        at_window = float(area / (times[-1] - times[0]))
        if not start > 0:
            raise ReadingError(f"{name} is {start:.4f} V at the operating point")
        figures[name] = (start, at_window, abs(at_window - start) / start)
    return figures


def refuse_unsettled(figures):
    """Raise when a bias node moved by more than the tolerance."""
    moved = [f"{name} by {100 * shift:.2f} % ({start:.4f} V at the operating point, "
             f"{at_window:.4f} V at the window's opening)"
             for name, (start, at_window, shift) in figures.items() if shift > BIAS_TOLERANCE]
    if moved:
        raise ReadingError("the sensor is not settled: " + "; ".join(moved))

