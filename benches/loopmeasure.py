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


def settled_error(errors, window=16):
    """Mean magnitude of the phase error over the last window reference cycles.

    The magnitude is averaged, so a loop that swings either side of zero is not read as settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < window:
        raise MeasureError(f"{errors.size} phase errors are fewer than the window of {window}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    return float(np.mean(np.abs(errors[-window:])))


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


def settling_time(errors, band=0.5):
    """Reference cycles from the first error until the error stays within band of its starting size, with
    the last crossing placed between two cycles by linear interpolation of the error's size.

    The band is a share of the starting error, so a run and a model that start from the same step are held
    to the same bound. It lies well above the loop's undershoot of about 30 % of the step, which the
    integral path takes some 90 cycles to remove, so the time is that of the main transient and does not
    jump by tens of cycles when the undershoot touches the band. A record that has not settled by its last
    cycle raises.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a settling time needs two or more finite errors, not {errors.size}")
    if not 0 < band < 1:
        raise MeasureError(f"the settling band must lie between 0 and 1, not {band}")
    size = np.abs(errors)
    bound = band * size[0]
    if size[0] < 1e-12:
        raise MeasureError("the starting phase error is below 1 ps, so there is no step to settle")
    outside = np.nonzero(size > bound)[0]
    last = int(outside[-1])
    if last == errors.size - 1:
        raise MeasureError(f"the error has not settled within {band:.0%} of its start by the last cycle")

    # Place the crossing of the bound between the last cycle outside and the next
    return last + float((size[last] - bound) / (size[last] - size[last + 1]))


def overshoot(errors):
    """Largest error past zero on the side opposite the starting error, as a share of the starting error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"an overshoot needs two or more finite errors, not {errors.size}")
    start = errors[0]
    if abs(start) < 1e-12:
        raise MeasureError("the starting phase error is below 1 ps, so there is no step to overshoot")
    return float(max(0.0, np.max(-np.sign(start) * errors[1:])) / abs(start))


def settling_disagreement(model, simulated):
    """Difference of the model's settling time from the simulated one, in percent of the simulated one."""
    if not simulated > 0:
        raise MeasureError(f"a simulated settling time of {simulated} cycles leaves nothing to compare")
    return 100.0 * abs(model - simulated) / simulated


def overshoot_disagreement(model, simulated):
    """Difference of two overshoots, each a share of the same step, in percent of that step."""
    values = np.array([model, simulated], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"overshoots of {model} and {simulated} are not shares of a step")
    return 100.0 * abs(model - simulated)
