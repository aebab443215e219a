"""Ormsel divider bench"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dcocodes  # noqa: E402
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

# The front end alone needs only the moves. Code 1 makes one move a period, so four periods take it round
# the four phases, and codes 2 and 3 need two. A code holds from the second div rise after its change, so
# the last code gets one period more to end whole before the run stops.
FRONTEND_CODES = (1, 2, 3)
FRONTEND_PERIODS = (4, 2, 3)

# Fixed 6 ps steps. From about 8 ps up, a Newton solve fails at a switching edge and, with HBT self-heating
# on, no retry recovers at any smaller step, whatever the method, tolerances or iteration limit. 6 ps gave
# the switch distances of 4.5 ps within 0.3 ps.
MAX_STEP = 6e-12

# Ratio bit edges closer than this to a div fall leave the loaded code in doubt, and bit edges closer
# than MERGE to each other are one change of code.
LOAD_GUARD = 0.3e-9
MERGE = 0.2e-9

RUNS_AT_ONCE = 2

# Blocks that the decks need, from the project's own files where the signoff netlist lacks them
BLOCK_FILES = {"bias": "spice/bias.spice", "dco": "spice/dco.spice", "cml_driver": "spice/cml_driver.spice",
               "div_counter": "spice/div_counter.spice", "dco_follower": "spice/parts/dco_follower.spice"}
DRIVE_BLOCKS = ["bias", "dco", "cml_driver", "div_counter", "dco_follower"]

# Drive search. The DCO runs in the buffer bench's deck, loaded by the front end and the output driver. A
# frequency further than REACH beyond the probes of its band fails.
REACH = 0.08
RING = ("v(xdco.ringp3)", "v(xdco.ringn3)")
FOLLOWER = ("v(divp)", "v(divn)")

# Input waveform, a trapezoid summed to its ninth harmonic so that the source sets no breakpoints
HARMONICS = (1, 3, 5, 7, 9)
TRAPEZOID_EDGES = (0.02, 0.5)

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


def move_phases(t, selects, level, start=0.0, stop=np.inf):
    """Every turn-on of a select between start and stop, as (time, phase it moves to), in time order."""
    if len(selects) != PHASES:
        raise measure.MeasureError(f"need {PHASES} selects")
    found = []
    for new, select in enumerate(selects):
        turn_on = measure.crossings(t, select, level, "rise")
        found += [(float(time), new) for time in turn_on[(turn_on > start) & (turn_on < stop)]]
    return sorted(found)


def unseen_moves(moves, div_rises, div_falls, changes, start, codes):
    """The (code, phase) pairs of codes whose move to that phase is never made in a checked period."""
    found = checked_periods(div_rises, div_falls, changes, start)
    rises = np.asarray(div_rises, dtype=float)
    code_of = dict(found)
    seen = set()
    for time, new in moves:
        index = int(np.searchsorted(rises, time, side="right")) - 1
        if index in code_of:
            seen.add((code_of[index], new))
    return sorted((code, new) for code in codes for new in range(PHASES) if (code, new) not in seen)


# drive

def side_levels(t, v, rises):
    """Median high and low level of v over the whole periods between successive rises."""
    highs, lows = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = v[(t >= begin) & (t < end)]
        if inside.size < 4:
            raise measure.MeasureError(f"a period at {begin:.4g} s holds fewer than four samples")
        highs.append(inside.max())
        lows.append(inside.min())
    return float(np.median(highs)), float(np.median(lows))


def edge_times(t, v, low, high, edge):
    """20-80 % times of the rising or falling edges of v, each from its last crossing of the first level."""
    first, second = low + 0.2 * (high - low), low + 0.8 * (high - low)
    if edge == "fall":
        first, second = second, first
    starts = measure.crossings(t, v, first, edge)
    times = []
    for end in measure.crossings(t, v, second, edge):
        before = starts[starts < end]
        if before.size:
            times.append(end - before[-1])
    if not times:
        raise measure.MeasureError(f"no whole {edge} edge")
    return float(np.median(times))


def drive(t, positive, negative, start=-np.inf, stop=np.inf):
    """Frequency, swing a side, level and 20-80 % rise and fall times of a differential clock between start
    and stop, each side judged on its own high and low levels and the two sides averaged."""
    t, positive = measure._signal(t, positive)
    t, negative = measure._signal(t, negative)
    keep = (t >= start) & (t <= stop)
    t, positive, negative = t[keep], positive[keep], negative[keep]
    if t.size < 20:
        raise measure.MeasureError("the drive window holds fewer than 20 samples")
    rises = measure.crossings(t, positive - negative, 0.0, "rise")
    if rises.size < 2:
        raise measure.MeasureError("the drive window holds no whole period")
    sides = []
    for v in (positive, negative):
        high, low = side_levels(t, v, rises)
        if not high - low > 0:
            raise measure.MeasureError("a side of the drive does not swing")
        sides.append((high - low, (high + low) / 2, edge_times(t, v, low, high, "rise"),
                      edge_times(t, v, low, high, "fall")))
    swing, level, rise, fall = np.mean(sides, axis=0)
    return {"frequency": (rises.size - 1) / (rises[-1] - rises[0]), "swing": float(swing), "level": float(level),
            "rise": float(rise), "fall": float(fall)}


def trapezoid_terms(edge):
    """(harmonic, coefficient) of a unit trapezoid whose edges take the share edge of a period, rising through
    zero at phase 0."""
    return [(order, 4 / (order * np.pi) * float(np.sinc(order * edge))) for order in HARMONICS]


def summed_wave(terms, phase):
    return sum(value * np.sin(2 * np.pi * order * np.asarray(phase)) for order, value in terms)


def wave_edge(terms, points=2000):
    """20-80 % edge of the summed terms as a share of the period, and their peak-to-peak swing."""
    phase = np.arange(4 * points) / points - 0.25
    wave = summed_wave(terms, phase)
    found = drive(phase, wave, -wave)
    return (found["rise"] + found["fall"]) / 2, found["swing"]


def source_terms(edge_share, swing):
    """Harmonic terms of a wave with the given 20-80 % edge as a share of the period and the given swing."""
    if not (np.isfinite(edge_share) and np.isfinite(swing) and swing > 0):
        raise BenchError(f"no source for an edge share of {edge_share} and a swing of {swing} V")
    low, high = TRAPEZOID_EDGES
    reach = (wave_edge(trapezoid_terms(low))[0], wave_edge(trapezoid_terms(high))[0])
    if not reach[0] <= edge_share <= reach[1]:
        raise BenchError(f"an edge of {edge_share:.3f} of the period lies outside the source's "
                         f"{reach[0]:.3f} to {reach[1]:.3f}")
    for _ in range(40):
        middle = (low + high) / 2
        if wave_edge(trapezoid_terms(middle))[0] < edge_share:
            low = middle
        else:
            high = middle
    terms = trapezoid_terms((low + high) / 2)
    scale = swing / wave_edge(terms)[1]
    return [(order, value * scale) for order, value in terms]


def wave_function(terms):
    """The body of an ngspice .func of x from harmonic terms."""
    return " ".join(f"{value:+.6g}*sin({order}*x)" for order, value in terms)


def drive_at(drives, frequency):
    """The drive for one input frequency, linear in frequency between the measured ones and held beyond them,
    with the edge as a share of the period."""
    if not drives:
        raise BenchError("no measured drive")
    known = sorted(drives.items())
    targets = np.array([target for target, _ in known])
    values = {key: np.interp(frequency, targets, [found[key] for _, found in known])
              for key in ("swing", "level", "edge")}
    return {key: float(value) for key, value in values.items()}


def describe(found, vcc):
    """One log line for a drive as measured."""
    return (f"{found['frequency'] / 1e9:.3f} GHz, {found['swing'] * 1e3:.0f} mV a side, "
            f"rise {found['rise'] * 1e12:.1f} ps and fall {found['fall'] * 1e12:.1f} ps (20-80 %), "
            f"level vcc - {vcc - found['level']:.3f} V")


# schedule and decks

def schedule(frequency, codes, periods=PERIODS_PER_CODE):
    """Code changes (time, code) of the ratio inputs and the stop time of one run, with periods div periods
    for every code or one count for each. Each code is launched by the first div edge after its change."""
    period = 1.0 / frequency
    counts = [periods] * len(codes) if np.ndim(periods) == 0 else list(periods)
    if len(counts) != len(codes) or min(counts) < 1:
        raise ScheduleError(f"{len(counts)} period counts for {len(codes)} codes")
    time = SYNC_END + START_PERIODS * BASE * period
    changes = [(0.0, 0), (SYNC_END, codes[0])]
    for index, (code, count) in enumerate(zip(codes, counts)):
        if index:
            changes.append((time, code))
        time += count * (BASE + code) * period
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


def deck(frequency, changes, stop, step, table, vectors, vdd, devices=(), drive=None, includes=""):
    """The divider deck at one input frequency, its source set by drive (swing, level and edge as a share of
    the period, at the ring node), with includes after the signoff netlist."""
    if drive is None:
        raise BenchError("the divider deck needs the ring drive measured at its corner")
    terms = source_terms(drive["edge"], drive["swing"])
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    saves = list(vectors) + [f"v({node})" for node in nodes if f"v({node})" not in vectors]
    return spicerun.fill(HERE / "divider.sp", {
        "PRELUDE": (spicerun.prelude(stdcells=True) + includes).rstrip(),
        "PERIOD": f"{1.0 / frequency:.6g}",
        "LEVEL": f"{drive['level']:.6g}",
        "WAVE": wave_function(terms),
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


def signal_vectors(frontend=False, selects_b=None, tails=()):
    """Vectors of a divider run. The front end alone keeps only what its moves and counts need."""
    names = ["v(inp)", "v(inn)", "v(div)", "v(div_half)", "v(m0)", "v(m1)", "v(vb_dco)"]
    names += [f"v(ph{k})" for k in range(PHASES)] + [f"v(sel{k})" for k in range(PHASES)]
    names += [f"v({name})" for name in selects_b or [SELECT_B.format(k) for k in range(PHASES)]]
    if not frontend:
        names += ["i(vcc)", "i(vdd)", "i(vcount)"] + [f"v(xfront.t{k})" for k in range(1, 5)]
        names += [f"v({node})" for node in tails]
    return names


def expanded(path, depth=0):
    """A SPICE file with its .include lines replaced by the files they name, relative to it."""
    path = Path(path)
    if depth > 10 or not path.is_file():
        raise BenchError(f"{path} is missing or includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(expanded(path.parent / words[1].strip("\"'"), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def project_blocks(cells, needed):
    """Include lines for the needed blocks that the netlist text cells does not define, from the project's
    files, and the library text of the netlist and those files together."""
    library = cells
    lines = []
    for name in needed:
        if name in netlist.subcircuits(library):
            continue
        path = spicerun.ROOT / BLOCK_FILES[name]
        lines.append(f'.include "{path}"')
        library += "\n" + expanded(path)
        if name not in netlist.subcircuits(library):
            raise BenchError(f"{path} does not define {name}")
    return "".join(line + "\n" for line in lines), library


def hbt_devices(library):
    devices = netlist.hbts(library, (HERE / "divider.sp").read_text())
    if not devices:
        raise BenchError("the divider bench holds no HBT")
    return devices


# runs

def ring_drives(folder, vdd, vcc, includes):
    """The ring's drive at each input frequency, as {frequency: swing, level, edge share}, from the code
    search's own fine probes. The drive is measured at both probe codes of the band found for a frequency and
    taken linearly in frequency between them, held beyond them."""
    prelude = spicerun.prelude(stdcells=True) + includes
    search = dcocodes.Search(folder, HERE / "buffer.sp", prelude, vdd, "drive", RING + FOLLOWER)
    bands, _ = search.codes(list(FREQUENCIES_HZ))
    drives = {}
    for target, band in zip(FREQUENCIES_HZ, bands):
        # Take each probe code from the last run that held it
        found = {}
        for segments, windows, table in search.probes:
            for (probe_band, fine), window in zip(segments, windows):
                if probe_band == band and fine in dcocodes.FINE_PROBES:
                    found[fine] = (drive(table["time"], table[RING[0]], table[RING[1]], *window),
                                   drive(table["time"], table[FOLLOWER[0]], table[FOLLOWER[1]], *window))
        if sorted(found) != sorted(dcocodes.FINE_PROBES):
            raise BenchError(f"no fine probes in band {band} for {target / 1e9:.2f} GHz")
        for fine in dcocodes.FINE_PROBES:
            ring, follower = found[fine]
            log(f"band {band} fine {fine} for {target / 1e9:.2f} GHz: ring {describe(ring, vcc)}")
            log(f"  DCO follower output {describe(follower, vcc)}")

        rings = sorted((found[fine][0] for fine in dcocodes.FINE_PROBES), key=lambda ring: ring["frequency"])
        frequencies = [ring["frequency"] for ring in rings]
        if not frequencies[0] * (1 - REACH) <= target <= frequencies[-1] * (1 + REACH):
            raise BenchError(f"the DCO reached {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz "
                             f"for {target / 1e9:.2f} GHz")
        values = {"swing": [ring["swing"] for ring in rings], "level": [ring["level"] for ring in rings],
                  "edge": [(ring["rise"] + ring["fall"]) / 2 * ring["frequency"] for ring in rings]}
        drives[target] = {key: float(np.interp(target, frequencies, value)) for key, value in values.items()}
        log(f"ring drive for {target / 1e9:.2f} GHz: {drives[target]['swing'] * 1e3:.0f} mV a side, edge "
            f"{drives[target]['edge']:.3f} of the period, level vcc - {vcc - drives[target]['level']:.3f} V")
    return drives


def select_b_nodes(cells):
    """The inverted select nodes of the front end in the netlist text cells: inside its multiplexer instance
    where the netlist keeps the hierarchy, else the one net of the flat extracted netlist whose name ends in
    selb0 to selb3 (signoff names the multiplexer's selb0 xmux_selb0 there)."""
    library = netlist.subcircuits(cells)
    if "div_frontend" not in library:
        raise BenchError("the netlist defines no div_frontend")
    muxes = [name for name, _, block in library["div_frontend"][1] if block == "div_mux"]
    if len(muxes) == 1:
        return [f"xfront.{muxes[0]}.selb{k}" for k in range(PHASES)]
    body = re.search(r"^\.subckt\s+div_frontend\b(.*?)^\.ends", cells, re.M | re.S | re.I)
    words = set(re.findall(r"[^\s=()]+", body.group(1).lower())) if body else set()
    nodes = []
    for k in range(PHASES):
        found = sorted(word for word in words if re.fullmatch(rf"(.*[/._])?selb{k}", word))
        if len(found) != 1:
            raise BenchError(f"the front end netlist has {len(found)} nets named selb{k}, so the PMOS half of "
                             "each pass gate cannot be judged")
        nodes.append(f"xfront.{found[0]}")
    return nodes


def tail_emitter_nodes(cells):
    """Emitter nodes of one unit source on each first-stage tail (t1, t2): the isrc instance's e where the
    netlist keeps the hierarchy, else the emitter of the first npn13G2 from the tail to vb in the flat
    extracted netlist."""
    library = netlist.subcircuits(cells)
    if "div_frontend" not in library:
        raise BenchError("the netlist defines no div_frontend")
    instances = library["div_frontend"][1]
    nodes = []
    for tail in ("t1", "t2"):
        units = [name for name, pins, block in instances if block == "isrc" and pins == [tail, "vb", "vss"]]
        emitters = [pins[2] for _, pins, block in instances if block == "npn13g2" and pins[:2] == [tail, "vb"]]
        if units:
            nodes.append(f"xfront.{units[0]}.e")
        elif emitters:
            nodes.append(f"xfront.{emitters[0]}")
        else:
            raise BenchError(f"the front end netlist has no unit source on {tail}")
    return tuple(nodes)


def judge(table, vdd, start, selects_b=None):
    """Counts, moves and switch distances of one run's table."""
    t = table["time"]
    input_edges = measure.crossings(t, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    rises = measure.crossings(t, table["v(div)"], vdd / 2, "rise")
    falls = measure.crossings(t, table["v(div)"], vdd / 2, "fall")
    changes = code_changes(t, [table["v(m0)"], table["v(m1)"]], vdd / 2)
    counts, expected = period_checks(input_edges, rises, falls, changes, start)

    phases = [table[f"v(ph{k})"] for k in range(PHASES)]
    selects = [table[f"v(sel{k})"] for k in range(PHASES)]
    names = selects_b or [SELECT_B.format(k) for k in range(PHASES)]
    selects_b = [table[f"v({name})"] for name in names]
    turn_ons = np.sort(np.concatenate([measure.crossings(t, select, vdd / 2, "rise") for select in selects]))
    moves, wanted = move_checks(turn_ons, rises, falls, changes, start)
    margins = switch_margins(t, phases, selects, selects_b, vdd / 2, start, rises[-1])
    codes = sorted({int(code) for code in wanted})
    unseen = unseen_moves(move_phases(t, selects, vdd / 2, start, rises[-1]), rises, falls, changes, start, codes)
    return {"checked": counts.size, "errors": measure.count_errors(counts, expected),
            "move_errors": measure.count_errors(moves, wanted), "margins": margins,
            "codes": codes, "unseen": unseen, "rises": rises.size,
            "half": measure.crossings(t, table["v(div_half)"], vdd / 2, "rise").size}


def count_run(folder, frequency, codes, vdd, drive_found, includes, selects_b, devices=(),
              periods=PERIODS_PER_CODE, frontend=False, tails=()):
    """One run at one input frequency through the codes: counts, moves, switch distances, the drive at the
    front end's input and, for the whole divider, supply power, first-stage tail Vce and, where devices are
    given, their largest Vce."""
    name = f"divider_{frequency / 1e6:.0f}"
    changes, stop = schedule(frequency, codes, periods)
    log(f"{name}: codes {codes} at {frequency / 1e9:.2f} GHz, {stop * 1e9:.0f} ns")
    text = spicerun.run(folder, name, deck(frequency, changes, stop, MAX_STEP, f"{name}.txt",
                                           signal_vectors(frontend, selects_b, tails), vdd, devices, drive_found, includes))
    table = spicerun.read_table(folder / f"{name}.txt")
    t = table["time"]
    start = SYNC_END + START_PERIODS * BASE / frequency
    result = judge(table, vdd, start, selects_b)
    vcc = float(spicerun.corner()["vcc"])
    result["drive"] = drive(t, table["v(inp)"], table["v(inn)"], start)

    keep = t >= start
    if not frontend:
        supply = -(table["i(vcc)"] * vcc + (table["i(vdd)"] + table["i(vcount)"]) * vdd)
        result["power"] = measure.average(t[keep], supply[keep])
        result["tail"] = min(float(table[f"v(xfront.t{k})"][keep].min()) for k in range(1, 5))
        result["tail_vce"] = min(float(np.min(table[f"v(xfront.t{k})"][keep] - table[f"v({node})"][keep]))
                                 for k, node in zip((1, 2), tails))
    if devices:
        result["vce"] = largest_vce(text, devices)

    distances = least_distances(result["margins"])
    bias = measure.average(t[keep], table["v(vb_dco)"][keep])
    log(f"{name}: front end input {describe(result['drive'], vcc)}, vb_dco {bias:.3f} V")
    log(f"{name}: {result['checked']} periods checked, {result['errors']} miscounted, {result['move_errors']} "
        f"with wrong moves, {len(result['margins'])} moves" + ("" if frontend else
        f", least latch tail {result['tail']:.3f} V, least first-stage tail source Vce {result['tail_vce']:.3f} V"))
    for label, value in zip(DISTANCES, distances):
        log(f"{name}:   least {label}: {value * 1e12:.1f} ps")
    return result


def check_runs(results, codes, frontend):
    """Fail on div_half that does not toggle, a code left out, or a code whose move to some phase was never
    made, because each leaves part of the divider unjudged."""
    for frequency, result in zip(FREQUENCIES_HZ, results):
        if result["half"] < result["rises"] // 2 - 1:
            raise BenchError(f"div_half toggles {result['half']} times for {result['rises']} div edges "
                             f"at {frequency / 1e9:.2f} GHz")
        if result["codes"] != sorted(codes):
            raise BenchError(f"the run at {frequency / 1e9:.2f} GHz checked codes {result['codes']}, "
                             f"not {sorted(codes)}")
        moving = [(code, new) for code, new in result["unseen"] if code > 0]
        if frontend and moving:
            raise BenchError(f"the run at {frequency / 1e9:.2f} GHz never made the moves (code, phase) {moving}")


def bench(frontend=False):
    folder = spicerun.workdir()
    corner = spicerun.corner()
    vdd, vcc = corner["vdd"], float(corner["vcc"])
    label = "front end" if frontend else "divider"
    log(f"{label} bench at {corner['name']}: vdd {vdd} V, vcc {vcc} V, {corner['temp']} C")
    cells = (folder / "cells.spice").read_text()
    includes, library = project_blocks(cells, DRIVE_BLOCKS)
    selects_b = select_b_nodes(cells)
    tails = () if frontend else tail_emitter_nodes(cells)
    if includes:
        log("from the project's files: " + ", ".join(Path(line.split('"')[1]).name for line in includes.split("\n")
                                                      if line))

    drives = ring_drives(folder, vdd, vcc, includes)
    devices = () if frontend else hbt_devices(library)
    codes, periods = (FRONTEND_CODES, FRONTEND_PERIODS) if frontend else (CODES, PERIODS_PER_CODE)
    if not frontend:
        log(f"{len(devices)} HBTs, Vce taken in the {VCE_HZ / 1e9:.2f} GHz run")

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        jobs = [pool.submit(count_run, folder, frequency, codes, vdd, drive_at(drives, frequency), includes,
                            selects_b, devices if frequency == VCE_HZ else (), periods, frontend, tails)
                for frequency in FREQUENCIES_HZ]
        results = [job.result() for job in jobs]
    check_runs(results, codes, frontend)
    figures = summary(results)

    if frontend:
        if figures["count_errors"] or figures["move_errors"]:
            raise BenchError(f"{figures['count_errors']} periods miscounted and {figures['move_errors']} with wrong "
                             "moves, so no switch margin is judged")
        figure("switch_margin_ps", figures["switch_margin_ps"], 4)
        return

    vce, device = [result["vce"] for result in results if "vce" in result][0]
    log(f"largest Vce {vce:.3f} V at {device}")
    log(f"least first-stage tail source Vce {min(result['tail_vce'] for result in results):.3f} V")
    for name in ("count_errors", "move_errors", "counts_checked"):
        figure(name, figures[name])
    for name in ("switch_margin_ps", "switch_new_open_ps", "switch_old_open_ps", "switch_new_close_ps",
                 "switch_old_close_ps"):
        figure(name, figures[name], 4)
    figure("vce_max_v", vce, 4)
    figure("power_mw", [result["power"] for frequency, result in zip(FREQUENCIES_HZ, results)
                        if frequency == POWER_HZ][0] * 1e3, 4)


def checked_bench():
    if sys.argv[1:] not in ([], ["frontend"]):
        raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}: give none, or frontend")
    try:
        bench(frontend=sys.argv[1:] == ["frontend"])
    except (measure.MeasureError, netlist.NetlistError) as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
