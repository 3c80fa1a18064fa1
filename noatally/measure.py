import numpy as np

from .waveform import WaveformError, crossings, sample


def event_times(time, marker, expected):
    """Rising edges of an event marker at half its swing; exactly `expected` of them."""
    low, high = np.min(marker), np.max(marker)
    if high - low <= 0:
        raise WaveformError("event marker never moves")
    edges = crossings(time, marker, 0.5 * (low + high), rising=True)
    if len(edges) != expected:
        raise WaveformError(f"expected {expected} events, found {len(edges)}")
    return edges


def staircase_levels(time, signal, events, guard=2e-9):
    """Level before each event and one interval after the last.

    Each level is taken `guard` before the next event, so it has had the
    whole interval to settle. The final level is taken one median interval
    after the last event.
    """
    events = np.asarray(events)
    if len(events) < 2:
        raise WaveformError("a staircase needs at least two events")
    spacing = np.median(np.diff(events))
    ends = np.append(events, events[-1] + spacing) - guard
    if ends[-1] > time[-1]:
        raise WaveformError("waveform ends before the last level has settled")
    return sample(time, signal, ends)


def staircase_steps(time, signal, events, guard=2e-9):
    """Step of each event, from the levels around it."""
    return steps(staircase_levels(time, signal, events, guard))


def steps(levels):
    """Size of each step of a falling staircase; a rise gives a negative step."""
    levels = np.asarray(levels)
    return levels[:-1] - levels[1:]


def counted(step_sizes, low=0.5, high=1.5, median=None):
    """Steps that lie within low to high times the median step.

    The median is that of the steps given, unless one is passed in. A median
    that is not positive means the output moved the wrong way or not at all,
    and then nothing counts.
    """
    step_sizes = np.asarray(step_sizes)
    if median is None:
        median = np.median(step_sizes)
    if median <= 0:
        return 0
    inside = (step_sizes >= low * median) & (step_sizes <= high * median)
    return int(np.count_nonzero(inside))


def inl_percent(levels):
    """Endpoint integral nonlinearity, as a percentage of full scale.

    The straight line runs through the first and last levels, and the worst
    deviation from it is divided by the full-scale swing.
    """
    levels = np.asarray(levels)
    full_scale = levels[0] - levels[-1]
    if full_scale <= 0:
        raise WaveformError("staircase does not fall, so it has no full scale")
    codes = np.arange(len(levels))
    line = levels[0] - full_scale * codes / (len(levels) - 1)
    return float(np.max(np.abs(levels - line)) / full_scale * 100.0)


def match_percent(reference_steps, test_steps):
    """Difference of the mean steps, as a percentage of the reference mean."""
    reference = float(np.mean(reference_steps))
    if reference <= 0:
        raise WaveformError("reference step is not positive")
    return abs(float(np.mean(test_steps)) - reference) / reference * 100.0


def worst(values):
    """The largest of several figures where each must stay under a limit."""
    return float(np.max(values))


def settle_time(time, signal, start, tolerance, minimum_tail=1e-6):
    """Time after start until the signal stays within tolerance of its final value.

    The final value is the last sample, and at least `minimum_tail` of
    waveform must follow start, so that a run cut short is not taken as
    settled.
    """
    if time[-1] - start < minimum_tail:
        raise WaveformError("waveform too short after the start to judge settling")
    final = signal[-1]
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveformError("signal never settles")
    # interpolate where the error enters the band
    error0 = abs(signal[last] - final)
    error1 = abs(signal[last + 1] - final)
    fraction = (error0 - tolerance) / (error0 - error1) if error0 != error1 else 1.0
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(entry, start) - start)
