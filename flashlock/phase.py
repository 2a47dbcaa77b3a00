"""Relock time and model agreement from phase errors at the reference edges."""

import numpy as np

from flashlock.measure import MeasurementError, _count, _number, _samples, _times


class NotSettled(MeasurementError):
    """The phase error is still outside the limit within the last HOLD edges."""


def _pairs(ref_edges, errors):
    ref = _times("reference edges", ref_edges, 1)
    error = _samples("phase errors", errors, 1)
    if error.size != ref.size:
        raise MeasurementError(f"{error.size} phase errors for {ref.size} reference edges")
    return ref, error


def settle_time(ref_edges, errors, start, limit, hold):
    """Time from START to the reference edge from which the phase error stays under LIMIT
    (magnitude) to the end, at least HOLD edges long."""
    ref, error = _pairs(ref_edges, errors)
    start = _number("start", start)
    limit = _number("limit", limit, positive=True)
    hold = _count("hold", hold)
    after = ref > start
    if np.count_nonzero(after) < hold:
        raise MeasurementError(f"{np.count_nonzero(after)} reference edges after the start, {hold} needed")
    ref, error = ref[after], error[after]
    outside = np.nonzero(np.abs(error) >= limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if ref.size - first < hold:
        raise NotSettled(f"the phase error does not stay under {limit:.3g} s for {hold} edges")
    return float(ref[first] - start)


def step_error_pct(first, second, step, before, after):
    """Largest difference of two runs' phase errors over AFTER reference edges from each run's
    step, each less its own mean over the BEFORE edges ahead of it, in percent of STEP.
    FIRST and SECOND are (reference edges, phase errors, step time)."""
    step = _number("step", step)
    if step == 0:
        raise MeasurementError("the step is zero")
    before = _count("before", before)
    after = _count("after", after)
    responses = []
    for name, (ref_edges, errors, step_time) in (("first", first), ("second", second)):
        ref, error = _pairs(ref_edges, errors)
        step_time = _number(f"{name} step time", step_time)
        ahead = error[ref < step_time]
        following = error[ref >= step_time]
        if ahead.size < before or following.size < after:
            raise MeasurementError(f"the {name} run has {ahead.size} edges before the step and "
                                   f"{following.size} after it, {before} and {after} needed")
        responses.append(following[:after] - np.mean(ahead[-before:]))
    return float(100 * np.max(np.abs(responses[0] - responses[1])) / abs(step))
