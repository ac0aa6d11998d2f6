# ==============================================================================
# extract.py  Channel model parameters from the block simulations
# ==============================================================================
import bisect
import math
import re

from measure import waveform

RATIOS = ("cs_cf_sig", "cin_cf_sig", "cs_cf_ref", "cin_cf_ref")
SCALARS = RATIOS + ("tau", "slew")
CAPACITORS = ("cs_sig", "cf_sig", "cin_sig", "cs_ref", "cf_ref", "cin_ref")

# transfer limits
TRANSFER_POINTS = 8
TRANSFER_SPAN = 0.95
FILE_TRANSFER_POINTS = 4

# settling windows, as the share of the step still to go
FIT_START = 0.30
FIT_STOP = 0.01
FIT_SAMPLES = 5
SLEW_SAMPLES = 5
SMALLEST_STEP = 1e-3

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {word!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def transfer_points(text):
    """(vod, vid, cm_error) of every transfer line of an ota_transfer log, by rising vod.

    The OTA is non-inverting, so vid must rise with vod as well. A falling
    input points at swapped pins, and the model's bisection needs a monotonic
    transfer in any case.
    """
    points = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "transfer":
            continue
        where = f"line {line_number}"
        if len(words) != 4:
            raise ValueError(f"{where}: expected 'transfer vod vid cm_error', got {line.strip()!r}")
        points.append(tuple(number(word, where) for word in words[1:]))

    if len(points) < TRANSFER_POINTS:
        raise ValueError(f"{len(points)} transfer points, at least {TRANSFER_POINTS} are needed")
    points.sort()
    if points[0][0] > -TRANSFER_SPAN or points[-1][0] < TRANSFER_SPAN:
        raise ValueError(f"the output runs from {points[0][0]:g} to {points[-1][0]:g} V, "
                         f"not over -{TRANSFER_SPAN:g} to +{TRANSFER_SPAN:g} V")
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise ValueError(f"the output level {after[0]:g} V appears twice")
        if after[1] <= before[1]:
            raise ValueError(f"the input falls from {before[1]:g} to {after[1]:g} V "
                             f"between outputs {before[0]:g} and {after[0]:g} V")
    return points


def transfer(text):
    """(vod, vid) pairs of an ota_transfer log, by rising vod."""
    return [(vod, vid) for vod, vid, _ in transfer_points(text)]


# ------------------------------------------------------------------------------
# Capacitor ratios
# ------------------------------------------------------------------------------

def capacitances(text):
    """The six capacitances of a cds_caps log, in farads."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in CAPACITORS:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"line {line_number}: {name} is printed twice")
        found[name] = number(match.group(2), f"line {line_number}")

    missing = [name for name in CAPACITORS if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    for name, value in found.items():
        if value <= 0:
            raise ValueError(f"{name} = {value:g} F, a capacitance must be positive")
    return found


def capacitor_ratios(text):
    """Each side's Cs/Cf and Cin/Cf from a cds_caps log."""
    farads = capacitances(text)
    return {
        "cs_cf_sig":  farads["cs_sig"] / farads["cf_sig"],
        "cin_cf_sig": farads["cin_sig"] / farads["cf_sig"],
        "cs_cf_ref":  farads["cs_ref"] / farads["cf_ref"],
        "cin_cf_ref": farads["cin_ref"] / farads["cf_ref"],
    }


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    index = bisect.bisect_right(time, moment)
    if index == len(time) or time[index - 1] == moment:
        return value[index - 1]
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + share * (value[index] - value[index - 1])


def settling(time, value, step_time, read_time):
    """Time constant and slew rate of the output after a step, in s and V/s.

    The step runs from the value at step_time to the value at read_time, in
    either direction. Slew is the fastest motion towards the final value over
    SLEW_SAMPLES sample intervals, until FIT_START of the step is left. The
    input edge first kicks the output the other way through the capacitors, so
    motion away from the final value is left out. Tau is the least-squares
    slope of ln(share of the step left) against time, over the samples between
    FIT_START and FIT_STOP. Above 30 % the output is still slewing. Below about
    1 % a slow creep of some 0.5 % of the step takes over, which one time
    constant cannot follow, and carrying the fit on to 0.3 % lengthens tau by a
    third.
    """
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be lists of the same length, at least two samples")
    if not all(map(math.isfinite, value)) or not all(map(math.isfinite, time)):
        raise ValueError("a sample is not finite")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError("the time falls")
    if not step_time < read_time:
        raise ValueError(f"the read time {read_time:g} s is not after the step at {step_time:g} s")
    initial = value_at(time, value, step_time)
    final = value_at(time, value, read_time)
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise ValueError(f"the output moves {step:g} V from {step_time:g} to {read_time:g} s, so there is no step")

    # remaining share of the step
    first = bisect.bisect_right(time, step_time)
    last = bisect.bisect_left(time, read_time)
    left = [(final - value[index]) / step for index in range(first, last)]

    # tail window
    start = next((index for index, share in enumerate(left) if share <= FIT_START), None)
    if start is None:
        raise ValueError(f"the output never comes within {FIT_START:.0%} of the step")
    stop = next((index for index in range(start, len(left)) if left[index] <= FIT_STOP), len(left))
    tail = range(start, stop)
    if len(tail) < FIT_SAMPLES:
        raise ValueError(f"{len(tail)} samples between {FIT_START:.0%} and {FIT_STOP:.0%} of the step, "
                         f"at least {FIT_SAMPLES} are needed")

    # least squares of ln(share) on time
    moments = [time[first + index] for index in tail]
    logs = [math.log(left[index]) for index in tail]
    mean_time = sum(moments) / len(moments)
    mean_log = sum(logs) / len(logs)
    spread = sum((moment - mean_time) ** 2 for moment in moments)
    if spread == 0:
        raise ValueError("the tail samples all lie at one time")
    slope = sum((moment - mean_time) * (log - mean_log) for moment, log in zip(moments, logs)) / spread
    if slope >= 0:
        raise ValueError("the remaining step does not shrink over the tail")
    tau = -1 / slope

    # fastest motion towards the final value
    end = first + start
    direction = 1 if step > 0 else -1
    rates = [direction * (value[index + SLEW_SAMPLES] - value[index]) / (time[index + SLEW_SAMPLES] - time[index])
             for index in range(first, end - SLEW_SAMPLES + 1)
             if time[index + SLEW_SAMPLES] > time[index]]
    if not rates:
        raise ValueError(f"fewer than {SLEW_SAMPLES + 1} samples before {FIT_START:.0%} of the step is left")
    slew = max(rates)
    if slew <= 0:
        raise ValueError("the output never moves towards its final value")
    return tau, slew


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, corner, ratios, transfer, tau, slew):
    """Write one corner's parameter file. transfer is a list of (vod, vid[, ...])."""
    given = dict(ratios, tau=tau, slew=slew)
    missing = [name for name in SCALARS if name not in given]
    if missing:
        raise ValueError(f"no {', '.join(missing)} to write")
    scalars = {name: float(given[name]) for name in SCALARS}
    for name, value in scalars.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r}, which must be positive and finite")
    points = sorted((float(point[0]), float(point[1])) for point in transfer)
    if len(points) < FILE_TRANSFER_POINTS:
        raise ValueError(f"{len(points)} transfer points, at least {FILE_TRANSFER_POINTS} are needed")
    if not all(math.isfinite(vod) and math.isfinite(vid) for vod, vid in points):
        raise ValueError("a transfer point is not finite")
    if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise ValueError("a transfer output level appears twice")

    lines = [f"# levra_channel model parameters, corner {corner}, written by model/bench.py"]
    lines += [f"{name:<12} {scalars[name]!r}" for name in SCALARS]
    lines += [f"{'transfer':<12} {vod!r:<24} {vid!r}" for vod, vid in points]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as a dict of its scalars and 'transfer', a list of (vod, vid) by rising vod."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None

    scalars, points = {}, []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{line_number}"
        name = words[0]
        if name == "transfer":
            if len(words) < 3:
                raise ValueError(f"{where}: a transfer line needs vod and vid")
            points.append((number(words[1], where), number(words[2], where)))
        elif name in SCALARS:
            if len(words) < 2:
                raise ValueError(f"{where}: no value for {name}")
            if name in scalars:
                raise ValueError(f"{where}: {name} is given twice")
            scalars[name] = number(words[1], where)
        else:
            raise ValueError(f"{where}: unknown name {name!r}")

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if len(points) < FILE_TRANSFER_POINTS:
        raise ValueError(f"{path}: {len(points)} transfer lines, at least {FILE_TRANSFER_POINTS} are needed")
    points.sort()
    if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise ValueError(f"{path}: a transfer output level appears twice")
    return dict(scalars, transfer=points)
