"""Loop measurements for the Ormsel loop benches"""

import numpy as np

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
