# ------------------------------------------------------------------------------
# measure.py   cycle averages, ripple and settling of bench waveforms
# ------------------------------------------------------------------------------
"""Post-processing of waveforms that the benches write with ngspice wrdata.

Run as `python3 benches/measure.py output`, `measure.py wake` or
`measure.py startup START` (START in seconds) after a bench, in its run folder
or with SIGNOFF_DIR set. The wake bench writes its release time to a file of
its own, because it picks that time at each corner.
It prints figures as "name = number".
"""

import math
import os
import sys


# A settled current further than this from Vref*fck*C fails its settling.
SETTLE_LIMIT_PCT = 3.0


class MeasureError(Exception):
    pass


# waveform files

def read_wrdata(path):
    """Return (time, [columns]) from a wrdata file of one or more vectors."""
    if not os.path.exists(path):
        raise MeasureError(f"missing waveform file {path}")
    time, columns = [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            if len(values) % 2:
                raise MeasureError(f"{path}:{number}: odd column count")
            if columns is None:
                columns = [[] for _ in range(len(values) // 2)]
            if len(values) // 2 != len(columns):
                raise MeasureError(f"{path}:{number}: column count changed")
            time.append(values[0])
            for index, column in enumerate(columns):
                column.append(values[2 * index + 1])
    if columns is None or len(time) < 2:
        raise MeasureError(f"{path}: no samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, columns


# averages

def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        value_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (value_left + value_right) * (right - left)
    return total / (stop - start)


def cycle_means(time, value, start, period, count):
    """Averages over count whole clock periods from start."""
    return [window_mean(time, value, start + k * period, start + (k + 1) * period)
            for k in range(count)]


def ripple_pct(time, value, start, period, count):
    """Worst peak-to-peak within one period, against the mean of the windows."""
    mean = window_mean(time, value, start, start + count * period)
    if mean == 0:
        raise MeasureError("zero mean, ripple undefined")
    worst = 0.0
    for k in range(count):
        inside = [v for t, v in zip(time, value) if start + k * period <= t <= start + (k + 1) * period]
        if len(inside) < 2:
            raise MeasureError("too few samples in a period")
        worst = max(worst, max(inside) - min(inside))
    return 100.0 * worst / abs(mean)


def settle_time(time, value, start, period, tolerance=0.01, final_cycles=4):
    """Time from start to the end of the last cycle whose average lies outside
    tolerance of the final value, which is the average of the last cycles."""
    count = int(math.floor((time[-1] - start) / period + 1e-9))
    if count < final_cycles + 1:
        raise MeasureError("record too short to settle")
    means = cycle_means(time, value, start, period, count)
    final = sum(means[-final_cycles:]) / final_cycles
    if final == 0:
        raise MeasureError("zero final value")
    outside = [k for k, mean in enumerate(means) if abs(mean - final) > tolerance * abs(final)]
    if outside and outside[-1] >= count - final_cycles:
        raise MeasureError("not settled within the record")
    return (outside[-1] + 1) * period if outside else 0.0


def final_error_pct(time, value, ideal, period, final_cycles=4):
    """Average of the last whole cycles against the ideal current, in percent."""
    start = time[-1] - final_cycles * period - 1e-12
    if ideal <= 0:
        raise MeasureError("ideal current not positive")
    final = window_mean(time, value, start, start + final_cycles * period)
    return 100.0 * (final / ideal - 1.0)


def drift_pct(time, value, period, count):
    """Change of the mean over the last count periods against the mean over
    the count periods before them, in percent."""
    stop = time[-1]
    window = count * period
    earlier = window_mean(time, value, stop - 2 * window, stop - window)
    last = window_mean(time, value, stop - window, stop)
    if earlier == 0:
        raise MeasureError("zero mean, drift undefined")
    return 100.0 * abs(last / earlier - 1.0)


def worst(values, key=abs):
    """The value with the largest key, first of equals."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)


# bench post-processing

def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def parameter(name, default=None):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None:
        if default is None:
            raise MeasureError(f"parameter {name} not set")
        return default
    return float(text)


def post_output():
    time, columns = read_wrdata(os.path.join(folder(), "output.txt"))
    period = 1.0 / parameter("fclk", 1e6)
    start = time[-1] - 5 * period - 1e-12
    for current in columns:
        print(f"ripple_pct = {ripple_pct(time, current, start, period, 5):.4f}")
    drifts = [drift_pct(time, current, period, 5) for current in columns]
    print(f"drift_pct = {max(drifts):.4f}")


def post_settle(name, release=None):
    """The last column is Vref*fck*C of the replica capacitor, the others the
    outputs. Without release, the release time is read from NAME_release.txt.
    A record settled on a wrong current is no settling."""
    time, columns = read_wrdata(os.path.join(folder(), name + ".txt"))
    if release is None:
        _, (recorded,) = read_wrdata(os.path.join(folder(), name + "_release.txt"))
        release = recorded[-1]
        if max(recorded) != min(recorded) or not time[0] < release < time[-1]:
            raise MeasureError(f"release time {release:g} not a constant inside the record")
    if len(columns) < 2:
        raise MeasureError("no ideal current column")
    *outputs, ideal = columns
    period = 1.0 / parameter("fclk", 1e6)
    errors = [final_error_pct(time, current, ideal[-1], period) for current in outputs]
    error = worst(errors)
    print(f"final_error_pct = {abs(error):.4f}")
    if abs(error) > SETTLE_LIMIT_PCT:
        raise MeasureError(f"final current {error:+.2f}% from Vref*fck*C, settling not judged")
    times = [settle_time(time, current, release, period) for current in outputs]
    print(f"settle_us = {worst(times) * 1e6:.3f}")


def main(argv):
    usage = len(argv) == 2 and argv[1] in ("output", "wake")
    usage = usage or (len(argv) == 3 and argv[1] == "startup")
    if not usage:
        print("usage: measure.py output | measure.py wake | measure.py startup START", file=sys.stderr)
        return 2
    try:
        if argv[1] == "output":
            post_output()
        elif argv[1] == "wake":
            post_settle("wake")
        else:
            post_settle(argv[1], float(argv[2]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
