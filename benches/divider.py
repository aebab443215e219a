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

# Runs as (frequency, codes), the shortest periods split in two so that two runs at once finish together
JOBS = ((2.2e9, CODES), (2.65e9, CODES), (3.1e9, (0, 1)), (3.1e9, (2, 3)))
BASE = 16
PHASES = 4

# Run timing, in div periods at each code and time steps per input period
# 100 steps a period gave the margins of 200 steps within 0.1 ps at ss_cold, in 57 % of the time.
SYNC_END = 4e-9
START_PERIODS = 2
PERIODS_PER_CODE = 7
STEPS_PER_PERIOD = 100
VCE_STOP = 8e-9

# Two runs at once, because this bench alone would otherwise set the length of a whole sign-off run
RUNS_AT_ONCE = 2

SELECT_B = "xfront.xmux.selb{}"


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


def period_checks(input_edges, div_rises, div_falls, changes, start):
    """Counts and expected counts of the div periods that can be checked.

    changes holds (time, code) in time order, the first being the code at the start. A code is loaded on the
    first falling div edge after it changes, so the periods holding that edge or the change are left out,
    and so is every period that begins before start.
    """
    rises = np.asarray(div_rises, dtype=float)
    falls = np.asarray(div_falls, dtype=float)
    if len(changes) == 0:
        raise ScheduleError("the code schedule is empty")
    times = [float(time) for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ScheduleError("the code changes are not in time order")
    if falls.size == 0:
        raise measure.MeasureError("div never falls")
    counts = measure.cycle_counts(input_edges, rises)
    loads = [(-np.inf, changes[0][1])]
    excluded = []
    for time, code in changes[1:]:
        load = first_after(falls, time, np.inf)
        loads.append((load, code))
        excluded += [time, load]
    checked, expected = [], []
    for index, count in enumerate(counts):
        begin, end = rises[index], rises[index + 1]
        if begin < start or any(begin <= time < end for time in excluded):
            continue
        code = [code for load, code in loads if load <= begin][-1]
        checked.append(count)
        expected.append(BASE + code)
    return np.asarray(checked, dtype=int), np.asarray(expected, dtype=int)


def switch_margins(t, phases, selects, selects_b, level, start=0.0, stop=np.inf):
    """Every move of the select between start and stop, as (time, opening margin, closing margin).

    A move from phase k to k+1 has a window from the rising edge of phase k+1 to the falling edge of
    phase k. The opening margin runs from that rising edge to the first turn-on of the new pass gate
    (either half), the closing margin from the last turn-off of the old gate (both halves) to that
    falling edge. A gate half that never switches counts as switching at the end of the record.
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
            new_on = min(on_n, on_p)
            old_off = max(off_n, off_p)
            found.append((on_n, new_on - opening, closing - old_off))
    return found


def least_margin(margins):
    """The least opening or closing margin of a list of moves."""
    if not margins:
        raise measure.MeasureError("no phase switch to judge")
    return float(min(min(opening, closing) for _, opening, closing in margins))


# schedule and decks

def launched(changes, rises):
    """Code changes moved to the div edge that launches them in the bench."""
    moved = [changes[0]]
    for time, code in changes[1:]:
        moved.append((first_after(rises, time, np.inf) + 1e-12, code))
    return moved


def schedule(frequency, codes):
    """Code changes (time, code) and the stop time of one run. The first code is launched after sync."""
    period = 1.0 / frequency
    time = SYNC_END + START_PERIODS * BASE * period
    changes = [(0.0, 0), (SYNC_END, codes[0])]
    for index, code in enumerate(codes):
        if index:
            changes.append((time, code))
        time += PERIODS_PER_CODE * (BASE + code) * period
    return changes, time


def code_wave(changes, bit, vdd):
    """PWL points of one ratio bit with 50 ps edges."""
    points = [(0.0, vdd * ((changes[0][1] >> bit) & 1))]
    for time, code in changes[1:]:
        level = vdd * ((code >> bit) & 1)
        points += [(time, points[-1][1]), (time + 50e-12, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def deck(frequency, changes, stop, step, table, vectors, vdd):
    values = {
        "PRELUDE": spicerun.prelude(stdcells=True).rstrip(),
        "PERIOD": f"{1.0 / frequency:.6g}",
        "M0": code_wave(changes, 0, vdd),
        "M1": code_wave(changes, 1, vdd),
        "SYNC_END": f"{SYNC_END:.6g}",
        "STEP": f"{step:.4g}",
        "STOP": f"{stop:.6g}",
        "TABLE": table,
        "VECTORS": " ".join(vectors),
    }
    text = (HERE / "divider.sp").read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise BenchError(f"divider.sp has no {marker}")
        text = text.replace(marker, value)
    if "@" in text:
        raise BenchError("divider.sp still holds an @ marker")
    return text


def signal_vectors():
    names = ["v(inp)", "v(inn)", "v(div)", "v(div_half)", "i(vcc)", "i(vdd)", "i(vcount)"]
    names += [f"v(ph{k})" for k in range(PHASES)] + [f"v(sel{k})" for k in range(PHASES)]
    names += [f"v({SELECT_B.format(k)})" for k in range(PHASES)]
    return names


# runs

def count_run(folder, frequency, codes, vdd):
    """One run at one input frequency through some codes: counts, moves and supply power."""
    name = f"divider_{frequency / 1e6:.0f}_m{''.join(str(code) for code in codes)}"
    changes, stop = schedule(frequency, codes)
    step = 1.0 / frequency / STEPS_PER_PERIOD
    log(f"{name}: codes {codes} at {frequency / 1e9:.2f} GHz, {stop * 1e9:.0f} ns")
    spicerun.run(folder, name, deck(frequency, changes, stop, step, f"{name}.txt", signal_vectors(), vdd))
    table = spicerun.read_table(folder / f"{name}.txt")
    t = table["time"]
    start = SYNC_END + START_PERIODS * BASE / frequency

    input_edges = measure.crossings(t, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    rises = measure.crossings(t, table["v(div)"], vdd / 2, "rise")
    falls = measure.crossings(t, table["v(div)"], vdd / 2, "fall")
    counts, expected = period_checks(input_edges, rises, falls, launched(changes, rises), start)
    errors = measure.count_errors(counts, expected)

    phases = [table[f"v(ph{k})"] for k in range(PHASES)]
    selects = [table[f"v(sel{k})"] for k in range(PHASES)]
    selects_b = [table[f"v({SELECT_B.format(k)})"] for k in range(PHASES)]
    margins = switch_margins(t, phases, selects, selects_b, vdd / 2, start, rises[-1])
    moves_wanted = int(np.sum(expected - BASE))

    keep = t >= start
    supply = -(table["i(vcc)"] * float(spicerun.corner()["vcc"]) + (table["i(vdd)"] + table["i(vcount)"]) * vdd)
    power = measure.average(t[keep], supply[keep])
    log(f"{name}: {counts.size} periods checked, {errors} wrong, {len(margins)} moves "
        f"(at least {moves_wanted} wanted), least margin {least_margin(margins) * 1e12:.0f} ps")
    return {"checked": counts.size, "errors": errors, "margins": margins, "power": power,
            "half": measure.crossings(t, table["v(div_half)"], vdd / 2, "rise").size, "rises": rises.size}


def vce_run(folder, vdd):
    """A short run at the lowest frequency with every HBT node written, for the largest Vce."""
    frequency = min(FREQUENCIES_HZ)
    cells = (folder / "cells.spice").read_text()
    top = (HERE / "divider.sp").read_text()
    devices = netlist.hbts(cells, top)
    if not devices:
        raise BenchError("the divider bench holds no HBT")
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    changes = [(0.0, 0), (SYNC_END, 0)]
    step = 1.0 / frequency / STEPS_PER_PERIOD
    log(f"divider_vce: {len(devices)} HBTs, {VCE_STOP * 1e9:.0f} ns at {frequency / 1e9:.2f} GHz")
    spicerun.run(folder, "divider_vce", deck(frequency, changes, VCE_STOP, step, "divider_vce.txt",
                                              [f"v({node})" for node in nodes], vdd))
    table = spicerun.read_table(folder / "divider_vce.txt")
    settled = table["time"] > SYNC_END
    tails = [table[f"v(xfront.t{k})"][settled].min() for k in range(1, 5)]
    log(f"divider_vce: least latch tail {min(tails):.3f} V")
    return measure.vce_max(table, devices)


def bench():
    folder = spicerun.workdir()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    log(f"divider bench at {corner['name']}: vdd {vdd} V, vcc {corner['vcc']} V, {corner['temp']} C")

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(count_run, folder, frequency, codes, vdd) for frequency, codes in JOBS]
        jobs.append(pool.submit(vce_run, folder, vdd))
        results = [job.result() for job in jobs[:-1]]
        vce, device = jobs[-1].result()

    # Check div_half and the coverage of the codes
    for (frequency, codes), result in zip(JOBS, results):
        if result["half"] < result["rises"] // 2 - 1:
            raise BenchError(f"div_half toggles {result['half']} times for {result['rises']} div edges "
                             f"at {frequency / 1e9:.2f} GHz")
    covered = {(frequency, code) for frequency, codes in JOBS for code in codes}
    if covered != {(frequency, code) for frequency in FREQUENCIES_HZ for code in CODES}:
        raise BenchError("the runs do not hold every code at every frequency")
    margins = [margin for result in results for margin in result["margins"]]
    log(f"largest Vce {vce:.3f} V at {device}")
    figure("count_errors", sum(result["errors"] for result in results))
    figure("counts_checked", sum(result["checked"] for result in results))
    figure("switch_margin_ps", least_margin(margins) * 1e12, 4)
    figure("vce_max_v", vce, 4)
    power = [result["power"] for (frequency, _), result in zip(JOBS, results) if frequency == POWER_HZ]
    figure("power_mw", float(np.mean(power)) * 1e3, 4)


def checked_bench():
    try:
        bench()
    except (measure.MeasureError, netlist.NetlistError) as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
