import numpy

from .waveform import WaveformError


def integral(time, values):
    return float(numpy.trapezoid(values, time))


def mean(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise WaveformError("an empty window has no mean")
    return integral(time, values) / span


def split_charge(time, current):
    """(forward, reverse) charge of a current whose forward direction is positive, both as positive numbers.

    Each sign change is located by interpolation so that a sample pair straddling zero does not leak charge
    from one side into the other."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    points_t, points_i = [time[0]], [current[0]]
    for index in range(1, len(time)):
        before, after = current[index - 1], current[index]
        if before * after < 0:
            share = before / (before - after)
            points_t.append(time[index - 1] + share * (time[index] - time[index - 1]))
            points_i.append(0.0)
        points_t.append(time[index])
        points_i.append(after)
    points_t, points_i = numpy.array(points_t), numpy.array(points_i)
    forward = integral(points_t, numpy.clip(points_i, 0, None))
    reverse = -integral(points_t, numpy.clip(points_i, None, 0))
    return forward, reverse


def reverse_share_pct(time, current, period):
    """Worst reverse charge as a share of forward charge, cycle by cycle, in percent."""
    cycles = int(round((time[-1] - time[0]) / period))
    if cycles < 1:
        raise WaveformError("the window holds no whole cycle")
    worst = 0.0
    for cycle in range(cycles):
        start = time[0] + cycle * period
        inside = (time >= start - 1e-12) & (time <= start + period + 1e-12)
        forward, reverse = split_charge(time[inside], current[inside])
        if forward <= 0:
            raise WaveformError(f"cycle {cycle + 1} carries no forward charge")
        worst = max(worst, 100 * reverse / forward)
    return worst


def capacitor_energy_change(capacitance, start_volts, stop_volts):
    return 0.5 * capacitance * (stop_volts ** 2 - start_volts ** 2)


def efficiency_pct(input_energy, load_energy, stored_energy):
    """Output share of the energy into the coil pins, counting what the external capacitors kept."""
    if input_energy <= 0:
        raise WaveformError(f"the coil pins delivered no energy ({input_energy:g} J)")
    return 100 * (load_energy + stored_energy) / input_energy


def crossings(time, values, level, direction):
    """Times at which values cross level; direction +1 for rising, -1 for falling."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = (numpy.asarray(values) - level) * direction
    found = []
    for index in range(1, len(time)):
        if above[index - 1] < 0 <= above[index]:
            share = above[index - 1] / (above[index - 1] - above[index])
            found.append(float(time[index - 1] + share * (time[index] - time[index - 1])))
    return found


def first_crossing(time, values, level, direction):
    found = crossings(time, values, level, direction)
    return found[0] if found else None


def transitions_per_cycle(time, gate, low, high, period):
    """Mean number of gate swings per cycle, counted with hysteresis between low and high."""
    if not low < high:
        raise ValueError("low must be below high")
    state, count = None, 0
    for value in gate:
        if value >= high and state != "high":
            count += state is not None
            state = "high"
        elif value <= low and state != "low":
            count += state is not None
            state = "low"
    cycles = (time[-1] - time[0]) / period
    if cycles <= 0:
        raise WaveformError("the window holds no time")
    return count / cycles
