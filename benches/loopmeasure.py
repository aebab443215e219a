"""Loop measurements for the Ormsel loop benches"""

import numpy as np

import measure
from measure import MeasureError, average


def phase_errors(ref_edges, div_edges, period):
    """Phase error t_div - t_ref at each reference edge, taking the div edge nearest to it.

    A reference edge with no div edge within half a period of it ends the record, because the loop has then
    slipped a cycle or the div clock has stopped.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if not period > 0:
        raise MeasureError(f"the reference period must be positive, not {period}")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError(f"no edges to pair ({ref_edges.size} reference, {div_edges.size} div)")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("edge times must rise")
    errors = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) >= 0.5 * period:
            break
        errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no div edge lies within half a period of the first reference edge")
    return np.array(errors)


def settled_errors(errors, window=16):
    """Mean and largest magnitude of the phase error over the last window reference cycles of a record.

    Magnitudes are taken, so a loop that swings either side of zero is not read as settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or window < 1 or errors.size < window:
        raise MeasureError(f"{errors.size} phase errors do not hold a window of {window} cycles")
    last = np.abs(errors[-window:])
    if not np.all(np.isfinite(last)):
        raise MeasureError("a phase error is not finite")
    return float(np.mean(last)), float(np.max(last))


def error_ratio(errors, cycles):
    """Size of the phase error after the given number of reference cycles over its size at the first edge.

    An overshoot through zero is a correction of the right sign, so only the sizes are compared; a loop that
    corrects the wrong way grows the error and reads above 1.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size <= cycles:
        raise MeasureError(f"{errors.size} phase errors do not reach cycle {cycles}")
    start = errors[0]
    if abs(start) < 1e-12:
        raise MeasureError("the starting phase error is below 1 ps, so a ratio means nothing")
    return float(abs(errors[cycles]) / abs(start))


def divider_counts(rise_edges, fall_edges, div_edges, expected):
    """DCO cycles in each div period, and the number of periods that do not hold the expected count.

    Each period is counted on rising and on falling DCO edges, and it is wrong only if both counts are,
    because a div edge within a few ps of one kind of DCO edge can move that edge across the boundary.
    """
    for edges in (rise_edges, fall_edges, div_edges):
        if not np.all(np.isfinite(np.asarray(edges, dtype=float))):
            raise MeasureError("an edge time is not finite")
    rising = measure.cycle_counts(rise_edges, div_edges)
    falling = measure.cycle_counts(fall_edges, div_edges)
    return rising, int(np.count_nonzero((rising != expected) & (falling != expected)))


def supply_power(time, rails):
    """Average power drawn from the rails, each given as (voltage, current into the source's + node).

    ngspice reports a source's current flowing in at its + terminal, so a rail that feeds the circuit reads
    negative and its power is -V I.
    """
    if not rails:
        raise MeasureError("no rails to sum")
    total = 0.0
    for voltage, current in rails:
        total += average(time, -voltage * np.asarray(current, dtype=float))
    return total


def deviations(errors, step, level):
    """Error less the rest level, checked, with the step that started the record."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a step response needs two or more finite errors, not {errors.size}")
    if not (np.isfinite(step) and np.isfinite(level)) or abs(step) < 1e-12:
        raise MeasureError(f"a step of {step} s from a level of {level} s is no step")
    return errors - level


def settling_time(errors, step, level, band=0.1, hold=8):
    """Reference cycles from the step until the error stays within band of the step around the rest level.

    errors[0] is the first error after the step. The time is the last cycle outside the band, with the crossing
    placed toward the next cycle by linear interpolation, and the record must hold hold cycles inside the band
    after it, or the record has not settled and the measurement raises.
    """
    if not 0 < band < 1 or hold < 1:
        raise MeasureError(f"a band of {band} of the step held {hold} cycles is no settling rule")
    size = np.abs(deviations(errors, step, level))
    bound = band * abs(step)
    outside = np.nonzero(size > bound)[0]
    if outside.size == 0:
        raise MeasureError("the record starts inside the band, so it holds no step")
    last = int(outside[-1])
    if size.size - 1 - last < hold:
        raise MeasureError(f"the error has not held within {band:.0%} of the step for {hold} cycles by the end "
                           f"of the record (last outside at cycle {last} of {size.size})")
    return last + float((size[last] - bound) / (size[last] - size[last + 1]))


def overshoot(errors, step, level):
    """Largest error past the rest level on the side opposite the step, as a share of the step."""
    deviation = deviations(errors, step, level)
    return float(max(0.0, np.max(-np.sign(step) * deviation[1:])) / abs(step))


def settling_disagreement(model, simulated):
    """Difference of the model's settling time from the simulated one, in percent of the simulated one."""
    if not (np.isfinite(model) and np.isfinite(simulated)) or not simulated > 0:
        raise MeasureError(f"settling times of {model} and {simulated} cycles leave nothing to compare")
    return 100.0 * abs(model - simulated) / simulated


def overshoot_disagreement(model, simulated):
    """Difference of the model's overshoot from the simulated one, in percent of the simulated one."""
    values = np.array([model, simulated], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"overshoots of {model} and {simulated} are not shares of a step")
    if not simulated > 0:
        raise MeasureError("the simulated loop does not overshoot, so there is no overshoot to compare")
    return 100.0 * abs(model - simulated) / simulated
