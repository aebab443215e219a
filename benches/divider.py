"""Ormsel divider bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

HERE = Path(__file__).resolve().parent
FREQUENCIES_HZ = (2.2e9, 2.65e9, 3.1e9)
CODES = (0, 1, 2, 3)
POWER_HZ = 2.65e9
VCE_HZ = 2.2e9
BASE = 16
PHASES = 4

# Run timing: one run a frequency through every code, with periods counted in div periods
SYNC_END = 2.5e-9
START_PERIODS = 1
PERIODS_PER_CODE = 6
TAIL_PERIODS = 0.5

# Fixed 6 ps steps. From about 8 ps up, a Newton solve fails at a switching edge and, with HBT self-heating
# on, no retry recovers at any smaller step, whatever the method, tolerances or iteration limit. 6 ps gave
# the switch distances of 4.5 ps within 0.3 ps.
MAX_STEP = 6e-12

# Ratio bit edges closer than this to a div fall leave the loaded code in doubt, and bit edges closer
# than MERGE to each other are one change of code.
LOAD_GUARD = 0.3e-9
MERGE = 0.2e-9

RUNS_AT_ONCE = 2

SELECT_B = "xfront.xmux.selb{}"
DISTANCES = ("new gate on after the window opens", "old gate off after the window opens",
             "new gate on before the window closes", "old gate off before the window closes")


class ScheduleError(BenchError):
    pass


# measurements

def nearest(times, target):
    """The event of times closest to target."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise measure.MeasureError(f"no event near {target:.4g} s")
    return float(times[np.argmin(np.abs(times - target))])


def first_after(times, start, missing):
    """The first event of times after start, or missing if there is none."""
    times = np.asarray(times, dtype=float)
    later = times[times > start]
    return float(later[0]) if later.size else missing


def code_changes(t, bits, level, merge=MERGE):
    """Changes of the ratio code on its bits (least significant first), as (time, code) in time order, the
    first being the code at the start of the record. Bit edges within merge of each other are one change."""
    if len(bits) == 0:
        raise measure.MeasureError("no ratio bits")
    t = np.asarray(t, dtype=float)
    codes = sum(measure.high(t, bit, level).astype(int) << index for index, bit in enumerate(bits))
    changes = [(float(t[0]), int(codes[0]))]
    for index in np.nonzero(np.diff(codes))[0] + 1:
        time, code = float(t[index]), int(codes[index])
        if len(changes) > 1 and time - changes[-1][0] < merge:
            changes[-1] = (changes[-1][0], code)
        else:
            changes.append((time, code))
    return [change for number, change in enumerate(changes) if number == 0 or change[1] != changes[number - 1][1]]


def checked_periods(div_rises, div_falls, changes, start):
    """The div periods that begin at or after start, as (index, code), period i running from rise i to rise
    i + 1. changes holds (time, code) in time order, the first being the code at the start. The counter
    loads the ratio as div falls, so a code holds from the first period that begins after the first fall
    following its change."""
    rises = np.asarray(div_rises, dtype=float)
    falls = np.asarray(div_falls, dtype=float)
    if len(changes) == 0:
        raise ScheduleError("the code schedule is empty")
    times = [float(time) for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ScheduleError("the code changes are not in time order")
    if rises.size < 2:
        raise measure.MeasureError("div has fewer than two rising edges")
    if falls.size == 0:
        raise measure.MeasureError("div never falls")
    loads = [(-np.inf, changes[0][1])]
    for time, code in changes[1:]:
        close = np.abs(falls - time) < LOAD_GUARD
        if np.any(close):
            raise ScheduleError(f"the ratio changes at {time:.4g} s, within {LOAD_GUARD * 1e12:.0f} ps of a div fall")
        loads.append((first_after(falls, time, np.inf), code))
    found = []
    for index in range(rises.size - 1):
        if rises[index] >= start:
            found.append((index, [code for load, code in loads if load <= rises[index]][-1]))
    if not found:
        raise measure.MeasureError("no whole div period after the start")
    return found


def period_checks(input_edges, div_rises, div_falls, changes, start):
    """Input cycles counted in each checked div period, and the counts wanted (16 + M)."""
    counts = measure.cycle_counts(input_edges, div_rises)
    found = checked_periods(div_rises, div_falls, changes, start)
    return (np.array([counts[index] for index, _ in found], dtype=int),
            np.array([BASE + code for _, code in found], dtype=int))


def move_checks(move_times, div_rises, div_falls, changes, start):
    """Select moves made in each checked div period, and the moves wanted (M)."""
    moves = measure.events_per_period(move_times, div_rises)
    found = checked_periods(div_rises, div_falls, changes, start)
    return (np.array([moves[index] for index, _ in found], dtype=int),
            np.array([code for _, code in found], dtype=int))


def switch_margins(t, phases, selects, selects_b, level, start=0.0, stop=np.inf):
    """Every move of the select between start and stop, as (time, four distances in the order of DISTANCES).

    A move from phase k to k+1 has a window from the rising edge of phase k+1 to the falling edge of
    phase k, and each gate must switch inside it. Each distance takes the worse half of the gate: the
    earlier half against the opening edge and the later half against the closing edge. A gate half that
    never switches counts as switching at the end of the record.
    """
    t = np.asarray(t, dtype=float)
    signals = [phases, selects, selects_b]
    if any(len(group) != PHASES for group in signals):
        raise measure.MeasureError(f"need {PHASES} phases, selects and inverted selects")
    end = float(t[-1]) if t.size else 0.0
    rises = [measure.crossings(t, phase, level, "rise") for phase in phases]
    falls = [measure.crossings(t, phase, level, "fall") for phase in phases]
    found = []
    for new in range(PHASES):
        old = (new - 1) % PHASES
        turn_on = measure.crossings(t, selects[new], level, "rise")
        for on_n in turn_on[(turn_on > start) & (turn_on < stop)]:
            opening = nearest(rises[new], on_n)
            closing = first_after(falls[old], opening, np.nan)
            if not np.isfinite(closing):
                raise measure.MeasureError(f"phase {old} never falls after the move at {on_n:.4g} s")
            since = opening - (closing - opening)
            on_p = first_after(measure.crossings(t, selects_b[new], level, "fall"), since, end)
            off_n = first_after(measure.crossings(t, selects[old], level, "fall"), since, end)
            off_p = first_after(measure.crossings(t, selects_b[old], level, "rise"), since, end)
            found.append((on_n, min(on_n, on_p) - opening, min(off_n, off_p) - opening,
                          closing - max(on_n, on_p), closing - max(off_n, off_p)))
    return found


def least_distances(margins):
    """The least of each distance over a list of moves, in the order of DISTANCES."""
    if not margins:
        raise measure.MeasureError("no phase switch to judge")
    values = np.array([move[1:] for move in margins], dtype=float)
    if values.ndim != 2 or values.shape[1] != len(DISTANCES) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a move needs {len(DISTANCES)} finite distances")
    return tuple(float(value) for value in values.min(axis=0))


def least_margin(margins):
    """The least distance of any move from either edge of its window."""
    return min(least_distances(margins))


def summary(results):
    """The bench's figures from the results of its runs."""
    if not results:
        raise measure.MeasureError("no run to sum")
    for result in results:
        missing = {"checked", "errors", "move_errors", "margins"} - set(result)
        if missing:
            raise measure.MeasureError(f"a run result lacks {', '.join(sorted(missing))}")
        if result["checked"] <= 0 or result["errors"] < 0 or result["move_errors"] < 0:
            raise measure.MeasureError("a run result has a negative count or no checked period")
    distances = least_distances([move for result in results for move in result["margins"]])
    figures = {
        "count_errors": sum(result["errors"] for result in results),
        "move_errors": sum(result["move_errors"] for result in results),
        "counts_checked": sum(result["checked"] for result in results),
        "switch_margin_ps": min(distances) * 1e12,
    }
    for name, value in zip(("switch_new_open_ps", "switch_old_open_ps", "switch_new_close_ps",
                            "switch_old_close_ps"), distances):
        figures[name] = value * 1e12
    return figures


def largest_vce(text, devices):
    """Largest Vce of any device from the run's log, which prints vce_k for device k, with its name."""
    if not devices:
        raise measure.MeasureError("no HBT to measure")
    values = []
    for index, (name, _, _) in enumerate(devices):
        try:
            values.append((spicerun.measured(text, f"vce_{index}"), name))
        except BenchError:
            raise measure.MeasureError(f"the log has no Vce for {name}") from None
    return max(values)


# schedule and decks

def schedule(frequency, codes, periods=PERIODS_PER_CODE):
    """Code changes (time, code) of the ratio inputs and the stop time of one run. Each code is launched
    by the first div edge after its change."""
    period = 1.0 / frequency
    time = SYNC_END + START_PERIODS * BASE * period
    changes = [(0.0, 0), (SYNC_END, codes[0])]
    for index, code in enumerate(codes):
        if index:
            changes.append((time, code))
        time += periods * (BASE + code) * period
    return changes, time + TAIL_PERIODS * (BASE + codes[-1]) * period


def code_wave(changes, bit, vdd):
    """PWL points of one ratio bit with 50 ps edges."""
    points = [(0.0, vdd * ((changes[0][1] >> bit) & 1))]
    for time, code in changes[1:]:
        level = vdd * ((code >> bit) & 1)
        points += [(time, points[-1][1]), (time + 50e-12, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def vce_lines(devices):
    """Control lines that print the largest Vce of each device as vce_k."""
    lines = []
    for index, (_, collector, emitter) in enumerate(devices):
        terms = [f"v({node})" if node != "0" else "0" for node in (collector, emitter)]
        lines.append(f"let vce_{index} = vecmax({terms[0]} - {terms[1]})")
        lines.append(f"print vce_{index}")
    return "\n".join(lines)


def deck(frequency, changes, stop, step, table, vectors, vdd, devices=()):
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    saves = list(vectors) + [f"v({node})" for node in nodes if f"v({node})" not in vectors]
    return spicerun.fill(HERE / "divider.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True).rstrip(),
        "PERIOD": f"{1.0 / frequency:.6g}",
        "M0": code_wave(changes, 0, vdd),
        "M1": code_wave(changes, 1, vdd),
        "SYNC_END": f"{SYNC_END:.6g}",
        "MAXSTEP": f"{step:.4g}",
        "STOP": f"{stop:.6g}",
        "SAVE": " ".join(saves),
        "TABLE": table,
        "VECTORS": " ".join(vectors),
        "VCE": vce_lines(devices),
    })


def signal_vectors():
    names = ["v(inp)", "v(inn)", "v(div)", "v(div_half)", "v(m0)", "v(m1)", "i(vcc)", "i(vdd)", "i(vcount)"]
    names += [f"v(ph{k})" for k in range(PHASES)] + [f"v(sel{k})" for k in range(PHASES)]
    names += [f"v({SELECT_B.format(k)})" for k in range(PHASES)]
    names += [f"v(xfront.t{k})" for k in range(1, 5)]
    return names


def hbt_devices(folder):
    devices = netlist.hbts((folder / "cells.spice").read_text(), (HERE / "divider.sp").read_text())
    if not devices:
        raise BenchError("the divider bench holds no HBT")
    return devices


# runs

def judge(table, vdd, start):
    """Counts, moves and switch distances of one run's table."""
    t = table["time"]
    input_edges = measure.crossings(t, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    rises = measure.crossings(t, table["v(div)"], vdd / 2, "rise")
    falls = measure.crossings(t, table["v(div)"], vdd / 2, "fall")
    changes = code_changes(t, [table["v(m0)"], table["v(m1)"]], vdd / 2)
    counts, expected = period_checks(input_edges, rises, falls, changes, start)

    phases = [table[f"v(ph{k})"] for k in range(PHASES)]
    selects = [table[f"v(sel{k})"] for k in range(PHASES)]
    selects_b = [table[f"v({SELECT_B.format(k)})"] for k in range(PHASES)]
    turn_ons = np.sort(np.concatenate([measure.crossings(t, select, vdd / 2, "rise") for select in selects]))
    moves, wanted = move_checks(turn_ons, rises, falls, changes, start)
    margins = switch_margins(t, phases, selects, selects_b, vdd / 2, start, rises[-1])
    return {"checked": counts.size, "errors": measure.count_errors(counts, expected),
            "move_errors": measure.count_errors(moves, wanted), "margins": margins,
            "codes": sorted({int(code) for code in wanted}), "rises": rises.size,
            "half": measure.crossings(t, table["v(div_half)"], vdd / 2, "rise").size}


def count_run(folder, frequency, codes, vdd, devices=()):
    """One run at one input frequency through the codes: counts, moves, switch distances, supply power and,
    where devices are given, their largest Vce."""
    name = f"divider_{frequency / 1e6:.0f}"
    changes, stop = schedule(frequency, codes)
    log(f"{name}: codes {codes} at {frequency / 1e9:.2f} GHz, {stop * 1e9:.0f} ns")
    text = spicerun.run(folder, name, deck(frequency, changes, stop, MAX_STEP, f"{name}.txt", signal_vectors(),
                                           vdd, devices))
    table = spicerun.read_table(folder / f"{name}.txt")
    t = table["time"]
    start = SYNC_END + START_PERIODS * BASE / frequency
    result = judge(table, vdd, start)

    keep = t >= start
    supply = -(table["i(vcc)"] * float(spicerun.corner()["vcc"]) + (table["i(vdd)"] + table["i(vcount)"]) * vdd)
    result["power"] = measure.average(t[keep], supply[keep])
    result["tail"] = min(float(table[f"v(xfront.t{k})"][keep].min()) for k in range(1, 5))
    if devices:
        result["vce"] = largest_vce(text, devices)

    distances = least_distances(result["margins"])
    log(f"{name}: {result['checked']} periods checked, {result['errors']} miscounted, {result['move_errors']} "
        f"with wrong moves, {len(result['margins'])} moves, least latch tail {result['tail']:.3f} V")
    for label, value in zip(DISTANCES, distances):
        log(f"{name}:   least {label}: {value * 1e12:.1f} ps")
    return result


def bench():
    folder = spicerun.workdir()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    log(f"divider bench at {corner['name']}: vdd {vdd} V, vcc {corner['vcc']} V, {corner['temp']} C")
    devices = hbt_devices(folder)
    log(f"{len(devices)} HBTs, Vce taken in the {VCE_HZ / 1e9:.2f} GHz run")

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(count_run, folder, frequency, CODES, vdd, devices if frequency == VCE_HZ else ())
                for frequency in FREQUENCIES_HZ]
        results = [job.result() for job in jobs]

    # Check div_half and the coverage of the codes
    for frequency, result in zip(FREQUENCIES_HZ, results):
        if result["half"] < result["rises"] // 2 - 1:
            raise BenchError(f"div_half toggles {result['half']} times for {result['rises']} div edges "
                             f"at {frequency / 1e9:.2f} GHz")
        if result["codes"] != list(CODES):
            raise BenchError(f"the run at {frequency / 1e9:.2f} GHz checked codes {result['codes']}, not {list(CODES)}")

    figures = summary(results)
    vce, device = [result["vce"] for result in results if "vce" in result][0]
    log(f"largest Vce {vce:.3f} V at {device}")
    for name in ("count_errors", "move_errors", "counts_checked"):
        figure(name, figures[name])
    for name in ("switch_margin_ps", "switch_new_open_ps", "switch_old_open_ps", "switch_new_close_ps",
                 "switch_old_close_ps"):
        figure(name, figures[name], 4)
    figure("vce_max_v", vce, 4)
    figure("power_mw", [result["power"] for frequency, result in zip(FREQUENCIES_HZ, results)
                        if frequency == POWER_HZ][0] * 1e3, 4)


def checked_bench():
    try:
        bench()
    except (measure.MeasureError, netlist.NetlistError) as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
