"""Ormsel logic cases around the plant"""

import json
import math
import os
from collections import namedtuple
from functools import partial
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from logicsim import HOLD_BOUND_S, LOCK_BOUND_S, LOCK_WINDOW, divider_count, lock_pin_fault, window_locked
from model.plant import BANDS, FINE_CODES, RESTART_CYCLES, Plant, fine_factor

SETUP = json.loads(Path(os.environ["ORMSEL_LOGIC_SETUP"]).read_text())
PARAMETERS = SETUP["parameters"]
PERIOD_S = 1.0 / PARAMETERS["ref_hz"]

# Keep the clock period an even number of femtoseconds so both halves are whole steps
REFERENCE_FS = 2 * round(0.5e15 * PERIOD_S)
SETTLE_FS = 10_000
READ_FS = 1_000

# Limits by count of reference cycles
COLD_START_CYCLES = 450
RELOCK_CYCLES = 150
RETRY_CYCLES = 300
SYNC_CYCLES = 2
BIAS_WAIT_CYCLES = 15
STANDBY_RELOCK_S = 300e-9
STANDBY_RELOCK_CYCLES = SYNC_CYCLES + BIAS_WAIT_CYCLES + math.ceil(STANDBY_RELOCK_S / PERIOD_S)
HOLD_CYCLES = 32
RESET_CYCLES = 4

# The drift G of the logic's design point (DESIGN_DRIFT in Q0.16), and the tolerance of a measured G
DESIGN_DRIFT = 4719 / 65536
DRIFT_TOLERANCE = 0.10

# Register fields as (address, lowest bit, width), and the state codes, as the RTL's register table gives them
FIELDS = {
    "state": (0, 0, 3),
    "lock": (0, 3, 1),
    "loss_of_lock": (0, 4, 1),
    "no_band": (0, 5, 1),
    "ratio": (0, 6, 2),
    "band": (1, 0, 4),
    "fine": (2, 0, 10),
    "band_step": (3, 0, 10),
    "reference_steps": (4, 0, 13),
    "period_steps": (10, 0, 8),
    "drift": (5, 0, 16),
    "gains": (6, 0, 16),
    "tdc_ones": (7, 0, 7),
    "tdc_sign": (7, 7, 1),
    "window_sum": (8, 0, 16),
    "cycles_to_lock": (9, 0, 16),
    "normalise_failed": (0, 11, 1),
}
REGISTERS = 11
STATES = ("START", "TRACK", "STANDBY", "SEARCH", "ACQUIRE", "NORMALISE", "NOBAND", "WAKE")

OUTPUTS = ("band", "fine", "m", "div_sync", "bias_standby", "lock", "loss_of_lock", "reg_data")
Record = namedtuple("Record", "band fine m div_sync bias_standby lock loss_of_lock status phase_error_s "
                              "frequency_hz tdc_code ratio standby reset_n")


def state_name(status):
    return STATES[status & 7]


def field(registers, name):
    address, low, width = FIELDS[name]
    return (registers[address] >> low) & ((1 << width) - 1)


def field_of_status(record, name):
    address, low, width = FIELDS[name]
    return (record.status >> low) & ((1 << width) - 1)


def signed(value, width=16):
    return value - (1 << width) if value >> (width - 1) else value


def unknown_bits(value):
    return sum(character not in "01" for character in str(value))


def scaled_bands(parameters, factor):
    return {**parameters, "band_hz": [value * factor for value in parameters["band_hz"]]}


def centred_bands(parameters, ratio, offset_hz=0.0, band_fraction=0.0):
    """Bands moved so that the ratio's target sits offset_hz plus band_fraction of a step above a band centre."""
    bands = np.array(parameters["band_hz"])
    target = (16 + ratio) * parameters["ref_hz"]
    nearest = int(np.argmin(abs(bands - target)))
    nearest = min(nearest, BANDS - 2)
    step = bands[nearest + 1] / bands[nearest] - 1
    centre = (target - offset_hz) / (1 + band_fraction * step)
    return scaled_bands(parameters, centre / bands[nearest])


class Harness:
    """Drives the logic's pins from the plant once a reference cycle and keeps a record of each cycle."""

    def __init__(self, dut, parameters, seed):
        self.dut = dut
        self.parameters = parameters
        self.seed = seed
        self.plants = 0
        self.plant = None
        self.records = []
        self.clock = None
        self.ratio = 0
        self.standby = 0
        self.reset_n = 0
        self.lock_pin_cycles = None
        self.normalisation = []

    def note(self, message):
        self.dut._log.info(message)

    def new_plant(self, parameters=None, divider_count=None, repeat=False, restart=None):
        """Power the plant up afresh, as at a cold start, with the last plant's seed if repeat is set.

        restart, as (whole DCO cycles, fraction), places the first div edge after each of the next eight restarts
        that follow the band search; the restart that starts the search, the divider's first after power-up, is
        drawn.
        """
        self.plants += 0 if repeat else 1
        self.plant = Plant(parameters or self.parameters, self.seed + self.plants)
        if divider_count is not None:
            self.plant.divider_count = float(divider_count)
        if restart is not None:
            self.plant.restart_plan = [None] + [restart] * 8

    async def start(self, ratio=0):
        dut = self.dut
        self.ratio, self.standby, self.reset_n = ratio, 0, 0
        dut.reset_n.value = 0
        dut.standby.value = 0
        dut.ratio.value = ratio
        dut.tdc_q.value = (1 << 32) - 1
        dut.tdc_sign.value = 0
        dut.div_half.value = 0
        dut.reg_addr.value = 0
        self.new_plant()
        self.clock = Clock(dut.clk, REFERENCE_FS, unit="fs")
        self.clock.start()

    def stop(self):
        if self.clock is not None:
            self.clock.stop()

    @property
    def now(self):
        return len(self.records)

    def set_pins(self, ratio=None, standby=None, reset_n=None):
        if ratio is not None:
            self.ratio = ratio
            self.dut.ratio.value = ratio
        if standby is not None:
            self.standby = standby
            self.dut.standby.value = standby
        if reset_n is not None:
            self.reset_n = reset_n
            self.dut.reset_n.value = reset_n

    async def read_registers(self):
        """Read every register through the port, 1 ps apart, and leave the address at 0."""
        values = []
        for address in range(REGISTERS):
            self.dut.reg_addr.value = address
            await Timer(READ_FS, "fs")
            value = self.dut.reg_data.value
            if unknown_bits(value):
                raise AssertionError(f"register {address} reads {value} at cycle {self.now}")
            values.append(int(str(value), 2))
        self.dut.reg_addr.value = 0
        await Timer(READ_FS, "fs")
        return values

    async def note_normalisation(self):
        """Read the registers that the model bench takes at a lock, and return the time spent in fs."""
        values = {}
        for name in ("ratio", "band", "fine", "drift", "reference_steps"):
            address, low, width = FIELDS[name]
            self.dut.reg_addr.value = address
            await Timer(READ_FS, "fs")
            value = self.dut.reg_data.value
            if unknown_bits(value):
                raise AssertionError(f"register {address} reads {value} at the lock of cycle {self.now}")
            values[name] = (int(str(value), 2) >> low) & ((1 << width) - 1)
        self.dut.reg_addr.value = 0
        await Timer(READ_FS, "fs")
        self.normalisation.append({"cycle": self.now, "ratio": values["ratio"], "band": values["band"],
                                   "fine": values["fine"], "drift": values["drift"],
                                   "period_steps": values["reference_steps"]})
        return 6 * READ_FS

    async def run(self, cycles=1, action=None):
        """Run whole reference cycles. An action runs at the start of the first, before its outputs are read.

        Returns the index of the first cycle run and the action's result.
        """
        dut = self.dut
        first = self.now
        result = None
        for count in range(cycles):
            await RisingEdge(dut.clk)
            await Timer(SETTLE_FS, "fs")
            elapsed = SETTLE_FS
            if count == 0 and action is not None:
                before = get_sim_time("fs")
                result = await action()
                elapsed += get_sim_time("fs") - before

            # Read the outputs
            values = {}
            for name in OUTPUTS:
                value = getattr(dut, name).value
                if unknown_bits(value):
                    raise AssertionError(f"cycle {self.now}: output {name} is unknown ({value})")
                values[name] = int(str(value), 2)

            # Note the codes and gains in use at each rise of lock
            if values["lock"] and self.records and not self.records[-1].lock:
                elapsed += await self.note_normalisation()

            # Step the plant and drive the TDC and div_half
            cycle = self.plant.step(values["band"], values["fine"], values["m"], values["div_sync"],
                                    values["bias_standby"])
            dut.tdc_q.value = cycle.tdc_word
            dut.tdc_sign.value = cycle.tdc_sign
            self.records.append(Record(values["band"], values["fine"], values["m"], values["div_sync"],
                                       values["bias_standby"], values["lock"], values["loss_of_lock"],
                                       values["reg_data"], cycle.phase_error_s, cycle.frequency_hz,
                                       cycle.tdc_code, self.ratio, self.standby, self.reset_n))
            # Keep each div_half edge before the logic's next clock edge. The plant's reference edges carry
            # jitter and the logic's clock does not, so a div edge just ahead of a reference edge could fall
            # after the next clock edge, and the logic would see two clock edges for one plant cycle.
            for offset, level in cycle.div_half_edges:
                at = min(round(offset * 1e15), REFERENCE_FS - READ_FS)
                if at > elapsed:
                    await Timer(at - elapsed, "fs")
                    elapsed = at
                dut.div_half.value = level
        return first, result

    # Judging the true phase

    def locked(self, end, ratio, bound_s=LOCK_BOUND_S):
        """Whether the window of cycles ending at end is locked at the ratio, judged on the true phase."""
        if end < LOCK_WINDOW - 1:
            return False
        window = self.records[end - LOCK_WINDOW + 1:end + 1]
        return window_locked([record.phase_error_s for record in window], [record.m for record in window],
                             [record.frequency_hz for record in window], ratio, self.parameters["ref_hz"], bound_s)

    async def run_until_lock(self, start, limit, ratio):
        """Run until the first locked window that lies wholly at or after start; return its end or None."""
        while self.now <= start + limit:
            end = self.now - 1
            if end >= start + LOCK_WINDOW - 1 and self.locked(end, ratio):
                return end
            await self.run()
        return None

    async def wait_for_lock_pin(self, start, limit):
        """Run until the lock pin is high at or after start; return that cycle or None."""
        while self.now <= start + limit:
            if self.now > start and self.records[-1].lock:
                return self.now - 1
            await self.run()
        return None

    async def hold(self, cycles, ratio):
        """Run on, keeping the true phase within the hold bound, and require lock at the end on both sides."""
        first, _ = await self.run(cycles)
        for end in range(first, self.now):
            if not self.locked(end, ratio, HOLD_BOUND_S):
                error = np.nanmean(np.abs([r.phase_error_s for r in self.records[end - LOCK_WINDOW + 1:end + 1]]))
                raise AssertionError(f"lock lost at cycle {end}: mean error {error * 1e12:.0f} ps, m "
                                     f"{self.records[end].m}")
        if not self.locked(self.now - 1, ratio):
            raise AssertionError(f"true phase not locked {cycles} cycles after the lock pin rose")
        if not self.records[-1].lock:
            raise AssertionError(f"lock pin fell within {cycles} cycles of rising")

    async def settle(self, start, limit, ratio, what):
        """Judge one lock from start: the true phase and the lock pin each within limit cycles, the pin rising
        only on a locked phase, then a hold with loss_of_lock clear throughout. Returns the true lock time, the
        end of the first locked window of the run that the pin rose in.
        """
        end = await self.run_until_lock(start, limit, ratio)
        if end is None:
            raise AssertionError(f"{what}: no lock at ratio {ratio} within {limit} cycles{self.describe(start)}")
        risen = await self.wait_for_lock_pin(start, limit)
        if risen is None:
            raise AssertionError(f"{what}: true phase locked after {end - start} cycles, but the lock pin stayed "
                                 f"low for {limit}{self.describe(start)}")
        anchors = [index for index in range(risen - 3, risen + 1) if self.locked(index, ratio)]
        if not anchors:
            raise AssertionError(f"{what}: lock pin rose at cycle {risen - start}, before the true phase locked")
        self.lock_pin_cycles = risen - start
        await self.hold(HOLD_CYCLES, ratio)
        self.check_no_loss(start, SYNC_CYCLES + 4)

        # Time the lock that lasts, because a normalisation after the first locked window swings the phase again
        lasting = anchors[-1]
        while lasting - 1 >= max(end, start + LOCK_WINDOW - 1) and self.locked(lasting - 1, ratio):
            lasting -= 1
        return lasting - start

    def check_no_loss(self, start, grace=0):
        """loss_of_lock must be clear from start on, after grace cycles for a flag that a pin change clears."""
        for index in range(start + grace, self.now):
            record = self.records[index]
            if record.loss_of_lock:
                raise AssertionError(f"loss_of_lock asserted at cycle {index - start} in state "
                                     f"{state_name(record.status)}")

    async def reset(self, cycles=RESET_CYCLES):
        self.set_pins(reset_n=0)
        await self.run(cycles)

    async def release(self):
        return await self.change(reset_n=1)

    async def cold_start(self, ratio, limit=COLD_START_CYCLES, parameters=None, divider_count=None, repeat=False,
                         restart=None):
        """Power up, reset and lock at a ratio; return the release cycle and the lock time in cycles."""
        self.set_pins(ratio=ratio, standby=0)
        self.new_plant(parameters, divider_count, repeat, restart)
        await self.reset()
        release = await self.release()
        cycles = await self.settle(release, limit, ratio, "cold start")
        return release, cycles

    async def change(self, **pins):
        """Change pins at the start of the next cycle and return that cycle's index."""
        async def action():
            self.set_pins(**pins)
        first, _ = await self.run(1, action)
        return first

    def describe(self, start):
        """A short account of the codes and true phase since start, for failure messages."""
        tail = self.records[start:]
        if not tail:
            return ""
        last = tail[-1]
        errors = np.array([record.phase_error_s for record in tail[-LOCK_WINDOW:]])
        bands = sorted({record.band for record in tail})
        return (f" (bands visited {bands}, last band {last.band} fine {last.fine} m {last.m}, "
                f"DCO {last.frequency_hz / 1e9:.4f} GHz, last mean error "
                f"{np.nanmean(np.abs(errors)) * 1e12 if np.any(np.isfinite(errors)) else float('nan'):.0f} ps, "
                f"state {state_name(last.status)}, status {last.status:#06x}, lock {last.lock}, "
                f"loss {last.loss_of_lock})")


def us(cycles):
    return cycles * PERIOD_S * 1e6


def save_records(case, records):
    """Write one line a reference cycle, for reading a failure afterwards."""
    path = Path(SETUP["results"]).parent / f"{case}.csv"
    with open(path, "w") as table:
        table.write(",".join(Record._fields) + "\n")
        for record in records:
            table.write(",".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in record) + "\n")


def report(case, passed, message, figures, normalisation):
    with open(SETUP["results"], "a") as results:
        results.write(json.dumps({"case": case, "passed": passed, "message": message, "figures": figures,
                                  "normalisation": normalisation}) + "\n")


async def judge(dut, case, body, number):
    harness = Harness(dut, PARAMETERS, SETUP["seed"] * 1000 + number * 50)
    figures = {}
    await harness.start()
    try:
        message = await body(harness, figures)
        passed = True
    except AssertionError as failure:
        passed, message = False, str(failure)
    except Exception as failure:  # noqa: BLE001 a crash of the case is a failure, reported like any other
        passed, message = False, f"{type(failure).__name__}: {failure}"
    finally:
        harness.stop()
    save_records(case, harness.records)
    report(case, passed, message, figures, harness.normalisation)
    dut._log.info(f"{case}: {'pass' if passed else 'FAIL'}: {message}")
    assert passed, message


# Cold starts

async def cold_starts(harness, figures, ratio):
    worst = 0
    for phase in range(4):
        _, cycles = await harness.cold_start(ratio, divider_count=4 * phase + 0.5)
        period_ratio, drift_ratio = await check_normalised(harness, ratio)
        harness.note(f"ratio {ratio}, start phase {phase}: locked in {us(cycles):.3f} us, lock pin after "
                     f"{us(harness.lock_pin_cycles):.3f} us, P {period_ratio:.3f} and G {drift_ratio:.3f} of the "
                     f"plant's")
        worst = max(worst, cycles)
    figures["lock_us"] = us(worst)
    return f"worst lock {us(worst):.3f} us over 4 start phases"


async def gain_start(harness, figures, parameters):
    _, cycles = await harness.cold_start(2, parameters=parameters)
    figures["lock_us"] = us(cycles)
    return f"locked in {us(cycles):.3f} us"


def drift_spread(parameters, drift_factor, step_s):
    """Plant with this TDC step and the fine gain that makes G drift_factor times the design value."""
    gain = drift_factor * DESIGN_DRIFT * step_s * parameters["ref_hz"]
    return {**parameters, "tdc_step_s": step_s, "fine_gain": gain}


async def check_normalised(harness, ratio):
    """P and G against the plant after a cold start, with the normaliser's failure flag clear."""
    _, registers = await harness.run(1, harness.read_registers)
    last = harness.records[-1]
    period = harness.plant.period_steps(last.band, last.fine)
    drift = harness.plant.drift_steps(last.band, last.fine)
    measured_period = field(registers, "period_steps")
    measured_drift = field(registers, "drift") / 65536
    if field(registers, "normalise_failed"):
        raise AssertionError(f"ratio {ratio}: the normalisation failed, P reads {measured_period} against "
                             f"{period:.1f} steps, G {measured_drift:.4f} against {drift:.4f}")
    if abs(measured_period - period) > max(2.0, 0.08 * period):
        raise AssertionError(f"ratio {ratio}: P reads {measured_period}, the plant's DCO period is {period:.1f} steps")
    if abs(measured_drift / drift - 1) > DRIFT_TOLERANCE:
        raise AssertionError(f"ratio {ratio}: G reads {measured_drift:.4f}, the plant's drift is {drift:.4f} steps")
    return measured_period / period, measured_drift / drift


async def drift_spread_starts(harness, figures, drift_factor, step_s):
    parameters = drift_spread(harness.parameters, drift_factor, step_s)
    worst = 0
    notes = []
    for ratio in (0, 1):
        for phase in range(2):
            _, cycles = await harness.cold_start(ratio, parameters=parameters, divider_count=8 * phase + 0.5)
            period_ratio, drift_ratio = await check_normalised(harness, ratio)
            harness.note(f"ratio {ratio}, start phase {phase}: P {period_ratio:.3f} and G {drift_ratio:.3f} of the "
                         f"plant's, locked in {us(cycles):.3f} us")
            notes.append(f"{period_ratio:.2f}/{drift_ratio:.2f}")
            worst = max(worst, cycles)
    figures["lock_us"] = us(worst)
    return (f"G {drift_factor} of design with a {step_s * 1e12:.1f} ps step: P/G against the plant "
            f"{', '.join(notes)} at ratios 0, 0, 1, 1, worst lock {us(worst):.3f} us")


@cocotb.test()
async def cold_start_ratio0(dut):
    await judge(dut, "cold_start_ratio0", partial(cold_starts, ratio=0), 1)


@cocotb.test()
async def cold_start_ratio1(dut):
    await judge(dut, "cold_start_ratio1", partial(cold_starts, ratio=1), 2)


@cocotb.test()
async def cold_start_ratio2(dut):
    await judge(dut, "cold_start_ratio2", partial(cold_starts, ratio=2), 3)


@cocotb.test()
async def cold_start_ratio3(dut):
    await judge(dut, "cold_start_ratio3", partial(cold_starts, ratio=3), 4)


@cocotb.test()
async def cold_start_low_gain(dut):
    # Fine gain at 0.7 of the plant's, target half a band step above a band centre
    parameters = centred_bands(PARAMETERS, 2, band_fraction=0.5)
    parameters["fine_gain"] *= 0.7
    await judge(dut, "cold_start_low_gain", partial(gain_start, parameters=parameters), 5)


@cocotb.test()
async def cold_start_high_gain(dut):
    # Fine gain at 1.4 of the plant's, target one search count (50 MHz) above a band centre
    parameters = centred_bands(PARAMETERS, 2, offset_hz=50e6)
    parameters["fine_gain"] *= 1.4
    await judge(dut, "cold_start_high_gain", partial(gain_start, parameters=parameters), 6)


@cocotb.test()
async def normalise_high_drift(dut):
    # G at 1.9 of design with a fast TDC, so P is 1.6 of design at ratio 0 and 1.5 at ratio 1
    await judge(dut, "normalise_high_drift", partial(drift_spread_starts, drift_factor=1.9, step_s=7.0e-12), 18)


@cocotb.test()
async def normalise_low_drift(dut):
    # G at 0.6 of design with a slow TDC, so P is 0.77 of design at ratio 0 and 0.72 at ratio 1
    await judge(dut, "normalise_low_drift", partial(drift_spread_starts, drift_factor=0.6, step_s=14.7e-12), 19)


# No band and a silent DCO

def no_band_parameters():
    """Bands scaled so that the top band's highest code lies 50 MHz below the ratio 3 target."""
    probe = Plant(PARAMETERS, 0)
    top = probe.frequency(BANDS - 1, 1023)
    return scaled_bands(PARAMETERS, (19 * PARAMETERS["ref_hz"] - 50e6) / top)


async def no_band_case(harness, figures):
    parameters = no_band_parameters()
    harness.set_pins(ratio=3, standby=0)
    harness.new_plant(parameters)
    await harness.reset()
    release = await harness.release()

    # Wait for the flag
    flagged = None
    while harness.now <= release + COLD_START_CYCLES:
        await harness.run()
        if field_of_status(harness.records[-1], "no_band"):
            flagged = harness.now - 1
            break
    if flagged is None:
        raise AssertionError(f"no-band flag not set within {COLD_START_CYCLES} cycles{harness.describe(release)}")

    # Require two retries, each within 2 us of entering NOBAND and each returning to it
    retries = []
    stay = flagged
    while True:
        retry = None
        while retry is None and harness.now <= stay + RETRY_CYCLES + 30:
            await harness.run()
            if harness.records[-1].div_sync and not harness.records[-2].div_sync:
                retry = harness.now - 1
        if retry is None:
            raise AssertionError(f"no retry within {RETRY_CYCLES + 30} cycles of entering NOBAND at cycle "
                                 f"{stay - release}")
        retries.append(retry - stay)
        if len(retries) == 2:
            break
        stay = None
        while stay is None and harness.now <= retry + COLD_START_CYCLES:
            await harness.run()
            if state_name(harness.records[-1].status) == "NOBAND":
                stay = harness.now - 1
        if stay is None:
            raise AssertionError(f"the retry at cycle {retry - release} did not return to NOBAND"
                                 f"{harness.describe(retry)}")
    if any(record.lock for record in harness.records[release:]):
        raise AssertionError("lock asserted with no reachable band")
    if any(harness.locked(end, 3) for end in range(release, harness.now)):
        raise AssertionError("the true phase locked with no reachable band")
    if not field_of_status(harness.records[-1], "no_band"):
        raise AssertionError("no-band flag cleared while the ratio is still unreachable")

    # Change to a reachable ratio
    changed = await harness.change(ratio=2)
    cycles = await harness.settle(changed, SYNC_CYCLES + COLD_START_CYCLES, 2, "change to ratio 2")
    if field_of_status(harness.records[-1], "no_band"):
        raise AssertionError("no-band flag still set after lock at ratio 2")
    figures["lock_us"] = us(cycles)
    return (f"flagged at cycle {flagged - release}, retried {retries[0]} and {retries[1]} cycles after entering "
            f"NOBAND, locked at ratio 2 in {us(cycles):.3f} us")


@cocotb.test()
async def no_band(dut):
    await judge(dut, "no_band", no_band_case, 7)


async def silent_dco_case(harness, figures):
    harness.set_pins(ratio=1, standby=0)
    harness.new_plant()
    harness.plant.silent = True
    await harness.reset()
    release = await harness.release()
    await harness.run(1500)
    if any(record.lock for record in harness.records[release:]):
        raise AssertionError("lock asserted while the DCO was silent")
    harness.plant.silent = False
    woken = harness.now
    cycles = await harness.settle(woken, RETRY_CYCLES + COLD_START_CYCLES, 1, "DCO started")
    figures["lock_us"] = us(cycles)
    return f"silent for 10 us, then locked {us(cycles):.3f} us after the DCO started"


@cocotb.test()
async def silent_dco(dut):
    await judge(dut, "silent_dco", silent_dco_case, 8)


# Ratio changes

async def relock(harness, ratio, limit=RELOCK_CYCLES, start=None, what="ratio change"):
    """Judge a relock from a ratio change, or from start when the change was made already."""
    slips = harness.plant.slips
    changed = start if start is not None else await harness.change(ratio=ratio)
    while harness.now <= changed + SYNC_CYCLES + 4 and harness.records[-1].lock:
        await harness.run()
    if harness.records[-1].lock:
        raise AssertionError(f"{what}: the lock pin stayed high into the relock to ratio {ratio}")
    cycles = await harness.settle(changed, limit, ratio, what)
    if harness.plant.slips != slips:
        raise AssertionError(f"{what}: {harness.plant.slips - slips} cycle slips in the relock to ratio {ratio}")
    return cycles


async def ratio_steps_case(harness, figures):
    await harness.cold_start(0)
    worst = 0
    times = []
    for ratio in (1, 2, 3, 2, 1, 0):
        cycles = await relock(harness, ratio, what=f"change to ratio {ratio}")
        times.append(f"{us(cycles):.3f}")
        worst = max(worst, cycles)
    figures["relock_us"] = us(worst)
    return f"relock times 0-1-2-3-2-1-0: {', '.join(times)} us"


@cocotb.test()
async def ratio_steps(dut):
    await judge(dut, "ratio_steps", ratio_steps_case, 9)


async def ratio_during_relock_case(harness, figures):
    await harness.cold_start(1)
    await harness.change(ratio=2)
    await harness.run(20)
    cycles = await relock(harness, 3, what="change to ratio 3 during a relock")
    figures["relock_us"] = us(cycles)
    return f"ratio 3 requested 20 cycles into the relock to 2, relocked in {us(cycles):.3f} us"


@cocotb.test()
async def ratio_change_during_relock(dut):
    await judge(dut, "ratio_change_during_relock", ratio_during_relock_case, 10)


# Standby

async def enter_standby(harness, cycles):
    entered = await harness.change(standby=1)
    await harness.run(cycles - 1)
    held = harness.records[entered:]
    if not any(record.bias_standby for record in held):
        raise AssertionError("bias_standby never asserted in standby")
    if harness.records[-1].frequency_hz != 0:
        raise AssertionError("the DCO still runs at the end of standby")
    return entered


async def standby_kept_case(harness, figures):
    await harness.cold_start(2)
    entered = await enter_standby(harness, 100)
    held = [record for record in harness.records[entered:] if record.bias_standby]
    kept = (held[0].band, held[0].fine)
    if any((record.band, record.fine) != kept for record in held):
        raise AssertionError("band or fine code changed while bias_standby was asserted")
    released = await harness.change(standby=0)
    if (harness.records[released].band, harness.records[released].fine) != kept:
        raise AssertionError("codes not kept at standby exit")
    cycles = await harness.settle(released, STANDBY_RELOCK_CYCLES, 2, "standby exit")
    harness.check_no_loss(entered)
    figures["standby_relock_ns"] = cycles * PERIOD_S * 1e9
    return f"relocked {cycles * PERIOD_S * 1e9:.0f} ns after standby release"


@cocotb.test()
async def standby_kept_codes(dut):
    await judge(dut, "standby_kept_codes", standby_kept_case, 11)


async def standby_every_ratio_case(harness, figures):
    await harness.cold_start(0)
    times = []
    for ratio in range(4):
        if ratio != harness.ratio:
            await relock(harness, ratio, what=f"change to ratio {ratio}")
        entered = await enter_standby(harness, 100)
        held = [record for record in harness.records[entered:] if record.bias_standby]
        kept = (held[0].band, held[0].fine)
        if any((record.band, record.fine) != kept for record in held):
            raise AssertionError(f"ratio {ratio}: band or fine code changed while bias_standby was asserted")
        released = await harness.change(standby=0)
        if (harness.records[released].band, harness.records[released].fine) != kept:
            raise AssertionError(f"ratio {ratio}: codes not kept at standby exit")
        cycles = await harness.settle(released, STANDBY_RELOCK_CYCLES, ratio, f"standby exit at ratio {ratio}")
        harness.check_no_loss(entered)
        times.append(cycles * PERIOD_S * 1e9)
    figures["standby_relock_ns"] = max(times)
    return "relocked after standby release at ratios 0 to 3 in " + ", ".join(f"{time:.0f}" for time in times) + " ns"


@cocotb.test()
async def standby_every_ratio(dut):
    await judge(dut, "standby_every_ratio", standby_every_ratio_case, 28)


async def standby_ratio_case(harness, figures):
    await harness.cold_start(1)
    entered = await enter_standby(harness, 30)
    await harness.change(ratio=2)
    await harness.run(29)
    released = await harness.change(standby=0)
    cycles = await harness.settle(released, SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES, 2, "standby exit")
    harness.check_no_loss(entered)
    figures["relock_us"] = us(cycles)
    return f"ratio 1 to 2 in standby, relocked {us(cycles):.3f} us after release"


@cocotb.test()
async def standby_ratio_change(dut):
    await judge(dut, "standby_ratio_change", standby_ratio_case, 12)


async def standby_before_lock_case(harness, figures):
    harness.set_pins(ratio=2, standby=0)
    harness.new_plant()
    await harness.reset()
    release = await harness.release()
    await harness.run(100)
    await enter_standby(harness, 60)
    released = await harness.change(standby=0)
    if any(record.lock for record in harness.records[release:]):
        raise AssertionError("lock asserted before the first lock")
    cycles = await harness.settle(released, SYNC_CYCLES + COLD_START_CYCLES, 2, "standby exit before lock")
    if "SEARCH" not in {state_name(record.status) for record in harness.records[released:]}:
        raise AssertionError("no band search after standby exit before the first lock")
    figures["lock_us"] = us(cycles)
    return f"standby in the band search, then locked {us(cycles):.3f} us after release"


@cocotb.test()
async def standby_before_lock(dut):
    await judge(dut, "standby_before_lock", standby_before_lock_case, 13)


async def standby_wake_case(harness, figures):
    await harness.cold_start(2)
    times = []
    for phase in range(4):
        entered = await enter_standby(harness, 40)
        harness.plant.divider_count = 4.0 * phase + 1.5
        released = await harness.change(standby=0)
        cycles = await harness.settle(released, SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES, 2,
                                      f"standby exit at divider count {4 * phase + 1.5}")
        harness.check_no_loss(entered)
        times.append(f"{cycles * PERIOD_S * 1e9:.0f}")
    figures["standby_relock_ns"] = max(float(value) for value in times)
    return f"woke at divider counts 1.5, 5.5, 9.5, 13.5, relocked in {', '.join(times)} ns, no loss of lock"


@cocotb.test()
async def standby_wake_phases(dut):
    await judge(dut, "standby_wake_phases", standby_wake_case, 14)


# Restart offsets of every corner

# Fixed part of the first div edge after a restart, from the fastest to the slowest corner
RESTART_DELAYS_S = (427e-12, 650e-12, 872e-12)
RESTART_WAKES = 6


def slips_from(records, start, ref_hz):
    """Jumps of the true phase by more than half a reference period between cycles from start on."""
    errors = np.array([record.phase_error_s for record in records[start:]], dtype=float)
    jumps = np.abs(np.diff(errors))
    return int(np.sum(jumps[np.isfinite(jumps)] > 0.5 / ref_hz))


async def restart_offsets_case(harness, figures):
    worst_wake = 0
    notes = []
    for ratio in (0, 3):
        whole = set()
        for delay in RESTART_DELAYS_S:
            parameters = {**harness.parameters, "restart_delay_s": delay}
            what = f"ratio {ratio}, restart delay {delay * 1e12:.0f} ps"
            release, cycles = await harness.cold_start(ratio, parameters=parameters)
            slips = slips_from(harness.records, release + cycles, PARAMETERS["ref_hz"])
            if slips:
                raise AssertionError(f"{what}: {slips} cycle slips after the cold start locked")
            times = [f"cold {us(cycles):.3f} us"]
            for wake in range(RESTART_WAKES):
                entered = await enter_standby(harness, 30 + 7 * wake)
                released = await harness.change(standby=0)
                cycles = await harness.settle(released, SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES, ratio,
                                              f"{what}, wake {wake}")
                harness.check_no_loss(entered)
                worst_wake = max(worst_wake, cycles)
                times.append(f"{cycles * PERIOD_S * 1e9:.0f}")
                slips = slips_from(harness.records, released + cycles, PARAMETERS["ref_hz"])
                if slips:
                    raise AssertionError(f"{what}, wake {wake}: {slips} cycle slips after the lock")
            check_lock_pin(harness, release)
            restarts = harness.plant.restarts
            whole.update(entry[1] for entry in restarts)
            notes.append(f"{ratio}/{delay * 1e12:.0f} ps {len(restarts)} restarts: {', '.join(times)} ns")
            harness.note(f"{what}: {', '.join(times)}")
        if whole != {4, 5, 6, 7}:
            raise AssertionError(f"ratio {ratio}: the restarts met {sorted(whole)} whole DCO cycles, not 4 to 7")
    figures["standby_relock_ns"] = worst_wake * PERIOD_S * 1e9
    return "cold starts and wakes at ratios 0 and 3 over the restart offsets: " + "; ".join(notes)


@cocotb.test()
async def restart_offsets(dut):
    await judge(dut, "restart_offsets", restart_offsets_case, 25)


# Reset in every state

async def reset_case(harness, figures):
    reference = {}
    mismatches = []
    figures["unknown_outputs"] = 0

    async def assert_reset():
        harness.set_pins(reset_n=0)
        await Timer(1_000_000, "fs")
        values = {name: getattr(harness.dut, name).value for name in OUTPUTS if name != "reg_data"}
        snapshot = {name: str(value) for name, value in values.items()}
        for address in range(REGISTERS):
            harness.dut.reg_addr.value = address
            await Timer(READ_FS, "fs")
            snapshot[f"register {address}"] = str(harness.dut.reg_data.value)
        harness.dut.reg_addr.value = 0
        await Timer(READ_FS, "fs")
        figures["unknown_outputs"] += sum(unknown_bits(value) for value in snapshot.values())
        return snapshot

    async def reset_here(label):
        state = harness.records[-1].status & 7
        _, snapshot = await harness.run(1, assert_reset)
        for name, value in snapshot.items():
            if value != reference[name]:
                mismatches.append(f"{label} ({STATES[state]}): {name} {value} against {reference[name]}")
        harness.set_pins(standby=0)
        await harness.run(RESET_CYCLES)
        return state

    async def run_to_lock(repeat=False):
        """Run a cold start until lock on both sides or the cold-start limit, without judging it."""
        harness.new_plant(repeat=repeat)
        release = await harness.release()
        while harness.now <= release + COLD_START_CYCLES:
            await harness.run()
            if harness.locked(harness.now - 1, 2) and harness.records[-1].lock:
                break
        return release

    # Take the reset values
    harness.set_pins(ratio=2, standby=0)
    _, snapshot = await harness.run(1, assert_reset)
    reference.update(snapshot)
    await harness.run(RESET_CYCLES)

    # Find the states of a cold start and where each one lasts
    release = await run_to_lock()
    spans = {}
    for index in range(release, harness.now):
        state = field_of_status(harness.records[index], "state")
        if state not in spans or spans[state][1] == index - 1:
            spans[state] = (spans.get(state, (index,))[0], index)
    visited = [await reset_here("locked")]

    # Repeat that cold start with the same plant seed and reset in the middle of each state's first stay
    for state, (first, last) in sorted(spans.items(), key=lambda item: item[1]):
        harness.new_plant(repeat=True)
        again = await harness.release()
        await harness.run((first + last) // 2 - release)
        reached = harness.records[-1].status & 7
        if reached != state:
            mismatches.append(f"the repeated cold start was in {STATES[reached]}, not {STATES[state]}")
        visited.append(await reset_here(f"{STATES[state]} at cycle {harness.now - again}"))

    # Reset in the bias wait after standby, in standby before lock and in the no-band state
    await run_to_lock()
    await enter_standby(harness, 20)
    await harness.change(standby=0)
    await harness.run(4)
    visited.append(await reset_here("bias wait"))
    harness.new_plant()
    await harness.release()
    await harness.run(COLD_START_CYCLES // 2)
    await enter_standby(harness, 20)
    visited.append(await reset_here("standby"))
    harness.set_pins(ratio=3)
    harness.new_plant(no_band_parameters())
    await harness.release()
    await harness.run(COLD_START_CYCLES + 10)
    visited.append(await reset_here("no band"))

    if figures["unknown_outputs"]:
        raise AssertionError(f"{figures['unknown_outputs']} unknown output bits in reset")
    if mismatches:
        raise AssertionError("outputs differ from their reset values: " + "; ".join(mismatches[:6]))
    names = ", ".join(STATES[state] for state in visited)
    return f"{len(visited)} resets, every output at its reset value, in states {names}"


@cocotb.test()
async def reset_every_state(dut):
    await judge(dut, "reset_every_state", reset_case, 15)


# Loop latency

async def latency_case(harness, figures):
    traces = []
    for late in (0.0, 1.0):
        release, _ = await harness.cold_start(1, repeat=bool(traces))
        start = harness.now

        # Hold back the divider by one DCO cycle, which delays the next div edge by one period
        harness.plant.divider_count -= late
        await harness.run(12)
        traces.append((harness.records[release:start], harness.records[start:]))

    # Compare the two runs, which must agree up to the step
    (before, base), (_, moved) = traces
    if [record.fine for record in before] != [record.fine for record in traces[1][0]]:
        raise AssertionError("the repeated cold start did not repeat, so the step cannot be timed")
    codes = [index for index in range(len(base)) if base[index].tdc_code != moved[index].tdc_code]
    fines = [index for index in range(len(base)) if base[index].fine != moved[index].fine]
    if not codes or not fines:
        raise AssertionError(f"a one-period step changed the TDC code at {codes[:1]} and the fine code at {fines[:1]}")
    latency = fines[0] - codes[0]
    figures["latency_cycles"] = latency
    if latency != 2:
        raise AssertionError(f"the fine code moved {latency} reference edges after the edge that took the step, "
                             f"not 2")
    return "the fine code moves 2 reference edges after the edge whose TDC code took a step"


@cocotb.test()
async def loop_latency(dut):
    await judge(dut, "loop_latency", latency_case, 17)


# Registers

async def registers_case(harness, figures):
    ratio = 3
    release, cycles = await harness.cold_start(ratio)
    risen = release + harness.lock_pin_cycles
    _, registers = await harness.run(1, harness.read_registers)
    last = harness.records[-1]
    plant = harness.plant
    problems = []

    def expect(name, condition, detail):
        if not condition:
            problems.append(f"{name} {field(registers, name)} ({detail})")

    expect("lock", field(registers, "lock") == last.lock == 1, "lock pin and flag")
    expect("loss_of_lock", field(registers, "loss_of_lock") == last.loss_of_lock == 0, "loss pin clear")
    expect("no_band", field(registers, "no_band") == 0, "a band was found")
    expect("ratio", field(registers, "ratio") == ratio, f"ratio {ratio}")
    expect("band", field(registers, "band") == last.band, f"band pin {last.band}")
    expect("fine", field(registers, "fine") == last.fine, f"fine pin {last.fine}")
    step = plant.band_step_codes(last.band, last.fine)
    expect("band_step", 0.5 * step <= field(registers, "band_step") <= 2 * step, f"plant {step:.0f} codes")
    period = plant.period_steps(last.band, last.fine)
    expect("period_steps", abs(field(registers, "period_steps") - period) <= max(2, 0.08 * period),
           f"plant {period:.1f} steps")
    reference = PERIOD_S / PARAMETERS["tdc_step_s"]
    expect("reference_steps", abs(field(registers, "reference_steps") / reference - 1) <= 0.08,
           f"plant {reference:.0f} steps")
    drift = plant.drift_steps(last.band, last.fine) * 65536
    expect("drift", abs(field(registers, "drift") - drift) <= 0.25 * drift, f"plant {drift:.0f}")
    expect("gains", field(registers, "gains") != 0, "nonzero")
    codes = [record.tdc_code for record in harness.records[-4:]]
    expect("tdc_ones", field(registers, "tdc_ones") in codes, f"plant codes {codes}")
    mean_steps = abs(signed(field(registers, "window_sum")))
    expect("window_sum", mean_steps <= LOCK_WINDOW * LOCK_BOUND_S / PARAMETERS["tdc_step_s"],
           "a locked window")
    to_lock = risen - release
    expect("cycles_to_lock", abs(field(registers, "cycles_to_lock") - to_lock) <= 8,
           f"lock pin rose {to_lock} cycles after release")
    if problems:
        raise AssertionError("registers inconsistent with the plant: " + "; ".join(problems))
    return "registers 0 to 10 agree with the plant at ratio 3"


@cocotb.test()
async def registers(dut):
    await judge(dut, "registers", registers_case, 16)


# Lock pin against the true phase

def check_lock_pin(harness, start):
    """The lock pin never high beside loss_of_lock, nor while the true mean error is over the lock bound."""
    records = harness.records
    fault = lock_pin_fault([record.lock for record in records], [record.loss_of_lock for record in records],
                           [record.phase_error_s for record in records], start)
    if fault is not None:
        index, reason = fault
        raise AssertionError(f"{reason} at cycle {index - start} in state {state_name(records[index].status)}")


def check_count(harness, ratio, what):
    """The divider's count over the last hold, from the DCO's mean frequency, must be 16 + ratio."""
    count = divider_count([record.frequency_hz for record in harness.records[-HOLD_CYCLES:]], PARAMETERS["ref_hz"])
    if abs(count - (16 + ratio)) > 0.05:
        raise AssertionError(f"{what}: the divider counts {count:.3f} DCO cycles a reference cycle after the "
                             f"relock, not {16 + ratio}")


def ss_hot_parameters():
    """Approximate ss_hot plant, labelled as such.

    The TDC step (14.7 ps) and offset (-16 ps) are the tdc bench's ss_hot figures in the datasheet's TDC table.
    The bands are the design plan scaled so that band 15 at fine code 1023 gives 3.002 GHz, the dco bench's
    ss_hot figure in the datasheet's frequency plan, and the fine bend of -0.22 is the model bench's ss_hot
    measurement of the DCO's fine gain.
    """
    bent = {**PARAMETERS, "fine_bend": -0.22, "tdc_step_s": 14.7e-12, "tdc_offset_s": -16e-12}
    top = Plant(bent, 0).frequency(BANDS - 1, 1023)
    return scaled_bands(bent, 3.002e9 / top)


async def lock_bound_case(harness, figures):
    parameters = ss_hot_parameters()
    release, cycles = await harness.cold_start(0, parameters=parameters)
    relocked = await relock(harness, 3, what="change 0 to 3 at ss_hot")
    check_lock_pin(harness, release)
    check_count(harness, 3, "change 0 to 3 at ss_hot")
    _, registers = await harness.run(1, harness.read_registers)
    reference = PERIOD_S / parameters["tdc_step_s"]
    measured = field(registers, "reference_steps")
    if abs(measured / reference - 1) > 0.08:
        raise AssertionError(f"register 4 reads {measured} steps for a reference period of {reference:.0f}")
    figures["lock_us"] = us(cycles)
    figures["relock_us"] = us(relocked)
    return (f"ss_hot plant (approximate), cold start at ratio 0 in {us(cycles):.3f} us, 0 to 3 in "
            f"{us(relocked):.3f} us, lock pin never on a true mean over 100 ps, register 4 {measured} steps "
            f"against {reference:.0f}")


@cocotb.test()
async def lock_bound_ss_hot(dut):
    await judge(dut, "lock_bound_ss_hot", lock_bound_case, 20)


# Relocks in sequence

def fast_tdc_parameters():
    return drift_spread(PARAMETERS, 1.9, 7.0e-12)


def slow_tdc_parameters():
    return drift_spread(PARAMETERS, 0.6, 14.7e-12)


async def band_step_case(harness, figures):
    parameters = fast_tdc_parameters()
    release, _ = await harness.cold_start(0, parameters=parameters)
    times = []
    for ratio in (1, 3):
        cycles = await relock(harness, ratio, what=f"change to ratio {ratio} on the fast TDC")
        check_count(harness, ratio, f"change to ratio {ratio}")
        times.append(cycles)
    check_lock_pin(harness, release)
    _, registers = await harness.run(1, harness.read_registers)
    last = harness.records[-1]
    step = harness.plant.band_step_codes(last.band, last.fine)
    measured = field(registers, "band_step")
    if abs(measured / step - 1) > 0.15:
        raise AssertionError(f"band step reads {measured} codes against the plant's {step:.0f}")
    figures["relock_us"] = us(max(times))
    return (f"fast TDC, 0 to 1 to 3 relocked in {us(times[0]):.3f} and {us(times[1]):.3f} us, band step "
            f"{measured} codes against the plant's {step:.0f}")


@cocotb.test()
async def band_step_fast_tdc(dut):
    await judge(dut, "band_step_fast_tdc", band_step_case, 21)


async def standby_relock_case(harness, figures):
    release, _ = await harness.cold_start(0)
    await harness.change(ratio=1)
    await harness.run(13)
    entered = await enter_standby(harness, 40)
    check_lock_pin(harness, release)
    released = await harness.change(standby=0)
    cycles = await harness.settle(released, SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES, 1,
                                  "standby exit in a relock")
    harness.check_no_loss(entered)
    check_lock_pin(harness, release)
    check_count(harness, 1, "standby exit in a relock")
    figures["relock_us"] = us(cycles)
    return f"standby 14 cycles into the relock 0 to 1, relocked {us(cycles):.3f} us after release"


@cocotb.test()
async def standby_in_relock(dut):
    await judge(dut, "standby_in_relock", standby_relock_case, 22)


SEQUENCE_SEED = 20261223
SEQUENCE_EVENTS = 8
SEQUENCE_KINDS = ("one step", "multi-step", "standby in relock", "ratio in standby", "reset in relock")


async def sequence_event(harness, random, kind):
    """Run one event and return (what, cycles to the true lock, limit in cycles)."""
    ratio = harness.ratio
    if kind == "one step":
        new = ratio + 1 if ratio == 0 or (ratio < 3 and random.random() < 0.5) else ratio - 1
    else:
        new = int(random.choice([value for value in range(4) if value != ratio
                                 and (kind != "multi-step" or abs(value - ratio) >= 2)]))
    what = f"{kind} {ratio} to {new}"
    harness.note(f"random sequence: {what}")

    if kind in ("one step", "multi-step"):
        return what, await relock(harness, new, what=what), RELOCK_CYCLES

    if kind == "standby in relock":
        await harness.change(ratio=new)
        await harness.run(int(random.integers(3, 40)))
        entered = await enter_standby(harness, int(random.integers(20, 60)))
        released = await harness.change(standby=0)
        limit = SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES
        cycles = await harness.settle(released, limit, new, what)
        harness.check_no_loss(entered)
        return what, cycles, limit

    if kind == "ratio in standby":
        entered = await enter_standby(harness, int(random.integers(20, 60)))
        await harness.change(ratio=new)
        await harness.run(int(random.integers(5, 30)))
        released = await harness.change(standby=0)
        limit = SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES
        cycles = await harness.settle(released, limit, new, what)
        harness.check_no_loss(entered)
        return what, cycles, limit

    await harness.change(ratio=new)
    await harness.run(int(random.integers(3, 60)))
    await harness.reset()
    released = await harness.release()
    return what, await harness.settle(released, COLD_START_CYCLES, new, what), COLD_START_CYCLES


async def random_sequence_case(harness, figures):
    random = np.random.default_rng(SEQUENCE_SEED)
    plants = (("design", None), ("slow TDC", slow_tdc_parameters()), ("fast TDC", fast_tdc_parameters()))
    worst = 0
    notes = []
    for name, parameters in plants:
        start_ratio = int(random.integers(0, 4))
        release, _ = await harness.cold_start(start_ratio, parameters=parameters)
        for _ in range(SEQUENCE_EVENTS):
            kind = SEQUENCE_KINDS[int(random.integers(0, len(SEQUENCE_KINDS)))]
            what, cycles, limit = await sequence_event(harness, random, kind)
            check_count(harness, harness.ratio, what)
            check_lock_pin(harness, release)
            if kind in ("one step", "multi-step"):
                worst = max(worst, cycles)
            notes.append(f"{name} {what} {us(cycles):.3f}")
        harness.note(f"random sequence on the {name} plant done")
    figures["relock_us"] = us(worst)
    return f"seed {SEQUENCE_SEED}, relock times in us: " + "; ".join(notes)


@cocotb.test()
async def random_sequence(dut):
    await judge(dut, "random_sequence", random_sequence_case, 23)


# G in use at each lock

async def normalisation_scale_case(harness, figures):
    parameters = {**PARAMETERS, "fine_bend": -0.22}
    release, _ = await harness.cold_start(0, parameters=parameters)
    for ratio in (1, 3, 2, 0, 3):
        await relock(harness, ratio, what=f"change to ratio {ratio} with a bent fine gain")
    check_lock_pin(harness, release)
    if len(harness.normalisation) < 6:
        raise AssertionError(f"{len(harness.normalisation)} lock records for 6 locks")
    worst = 0.0
    notes = []
    for record in harness.normalisation:
        true = harness.plant.drift_steps(record["band"], record["fine"])
        error = record["drift"] / 65536 / true - 1
        notes.append(f"{record['ratio']}:{error * 100:+.1f}%")
        if abs(error) > abs(worst):
            worst = error
    figures["drift_error_percent"] = 100 * worst
    if abs(worst) > DRIFT_TOLERANCE:
        raise AssertionError(f"G in use at a lock is {100 * worst:+.1f} % off the plant's local G (at ratios "
                             f"{', '.join(notes)})")
    return f"G in use against the plant's local G at each lock, by ratio: {', '.join(notes)}"


@cocotb.test()
async def normalisation_scale(dut):
    await judge(dut, "normalisation_scale", normalisation_scale_case, 24)


# G in use after a band walk

BAND_RAMP_CYCLES = 4000
BAND_WALK_LIMIT = 5000


async def walk_band(harness, figures, parameters, ratio, what):
    """Lock, lower every band slowly until the fine code runs off the top, and judge the walk and the lock after it."""
    release, _ = await harness.cold_start(ratio, parameters=parameters)
    check_lock_pin(harness, release)
    plant = harness.plant
    first = harness.records[-1]
    gain, bend = plant.parameters["fine_gain"], plant.parameters["fine_bend"]

    # Lower every band slowly, as a drift would, until the lock needs 100 codes past the top of the fine range.
    # The lock pin is not judged on the drift, which the loop cannot follow once the fine code sits at the top
    needed = fine_factor(FINE_CODES + 99, gain, bend) / fine_factor(first.fine, gain, bend)
    step = needed ** (-1.0 / BAND_RAMP_CYCLES)
    harness.note(f"locked at band {first.band} fine {first.fine}, lowering the bands by {100 * (1 - 1 / needed):.2f} %")
    walked = None
    ramp = harness.now
    while walked is None and harness.now < ramp + BAND_WALK_LIMIT:
        if harness.now < ramp + BAND_RAMP_CYCLES:
            plant.parameters["band_hz"] = plant.parameters["band_hz"] * step
        await harness.run()
        if harness.records[-1].band != first.band:
            walked = harness.now - 1
    if walked is None:
        raise AssertionError(f"no band walk within {BAND_WALK_LIMIT} cycles{harness.describe(ramp)}")
    band = harness.records[walked].band
    if band != first.band + 1:
        raise AssertionError(f"the band walked from {first.band} to {band}, not up by one")

    # Judge the lock after the walk and the G in use there
    cycles = await harness.settle(walked, RELOCK_CYCLES, ratio, "band walk")
    check_lock_pin(harness, walked)
    states = {state_name(record.status) for record in harness.records[walked:]}
    if "NORMALISE" not in states:
        raise AssertionError(f"G was not measured again after the walk (states {sorted(states)})")
    after = [record for record in harness.normalisation if record["cycle"] > walked]
    if not after:
        raise AssertionError("no lock record after the band walk")
    record = after[0]
    true = plant.drift_steps(record["band"], record["fine"])
    error = record["drift"] / 65536 / true - 1
    kept = harness.normalisation[0]["drift"] / 65536 / true - 1
    figures["drift_error_percent"] = 100 * error
    figures["kept_drift_error_percent"] = 100 * kept
    figures["lock_us"] = us(cycles)
    if abs(error) > DRIFT_TOLERANCE:
        raise AssertionError(f"G in use after the walk to band {record['band']} is {100 * error:+.1f} % off the "
                             f"plant's local G at fine {record['fine']}")
    return (f"walked from band {first.band} fine {first.fine} to {band} at fine {record['fine']} {what}, locked "
            f"{us(cycles):.3f} us after the walk, G in use {100 * error:+.1f} % off the plant's local G, where the "
            f"G of the first lock would be {100 * kept:+.1f} % off")


async def band_move_scale_case(harness, figures):
    parameters = centred_bands({**PARAMETERS, "fine_bend": -0.22}, 1, band_fraction=0.75)
    return await walk_band(harness, figures, parameters, 1, "on a bend of -0.22")


@cocotb.test()
async def band_move_scale(dut):
    await judge(dut, "band_move_scale", band_move_scale_case, 26)


async def band_walk_case(harness, figures):
    bend = harness.parameters["fine_bend"]
    return await walk_band(harness, figures, harness.parameters, 1, f"on the plant's own bend of {bend:+.3f}")


@cocotb.test()
async def band_walk(dut):
    await judge(dut, "band_walk", band_walk_case, 27)


# Fast TDC and high G on plants like the corners

# Plants like the corners', from the model bench's figures at each corner rounded (approximate): the bands in GHz,
# the fine gain, fine bend, TDC step and offset, restart delay, bias wake in cycles and DCO jitter
CORNER_FIGURES = {
    "ff_cold": {
        "band_ghz": (2.3749, 2.4581, 2.5463, 2.6402, 2.7400, 2.8466, 2.9604, 3.0824, 3.2132, 3.3540, 3.5059, 3.6702,
                     3.8484, 4.0424, 4.2543, 4.4867),
        "fine_gain": 9.78e-5, "fine_bend": -0.156, "tdc_step_s": 7.58e-12, "tdc_offset_s": -1.1e-12,
        "restart_delay_s": 427e-12, "bias_wake_cycles": 12, "dco_jitter_s": 1.29e-12,
    },
    "ss_hot": {
        "band_ghz": (1.5703, 1.6242, 1.6814, 1.7421, 1.8066, 1.8754, 1.9487, 2.0270, 2.1110, 2.2012, 2.2982, 2.4029,
                     2.5162, 2.6393, 2.7732, 2.9196),
        "fine_gain": 9.81e-5, "fine_bend": -0.180, "tdc_step_s": 14.5e-12, "tdc_offset_s": -15.9e-12,
        "restart_delay_s": 872e-12, "bias_wake_cycles": 12, "dco_jitter_s": 1.42e-12,
    },
}


def corner_parameters(corner):
    """A plant like the corner's (approximate), with a reference jitter of 1 ps."""
    figures = dict(CORNER_FIGURES[corner])
    bands = [value * 1e9 for value in figures.pop("band_ghz")]
    return {**PARAMETERS, **figures, "band_hz": bands, "ref_jitter_s": 1e-12}


async def fast_cold_starts(harness, parameters, ratio):
    worst = 0
    for phase in range(8):
        _, cycles = await harness.cold_start(ratio, parameters=parameters, divider_count=2 * phase + 0.5)
        await check_normalised(harness, ratio)
        harness.note(f"start phase {phase}: locked in {us(cycles):.3f} us")
        worst = max(worst, cycles)
    return worst


async def fast_band_steps(harness, parameters):
    release, worst = await harness.cold_start(0, parameters=parameters)
    for ratio in (1, 3):
        worst = max(worst, await relock(harness, ratio, what=f"change to ratio {ratio}"))
        check_count(harness, ratio, f"change to ratio {ratio}")
    check_lock_pin(harness, release)
    return worst


async def fast_ratio_in_standby(harness, parameters):
    release, _ = await harness.cold_start(1, parameters=parameters)
    worst = 0
    for wake, ratio in enumerate((3, 1, 3, 1, 3, 1, 3)):
        what = f"ratio {harness.ratio} to {ratio} in standby"
        entered = await enter_standby(harness, 20 + 7 * wake)
        await harness.change(ratio=ratio)
        await harness.run(5 + 4 * wake)
        released = await harness.change(standby=0)
        cycles = await harness.settle(released, SYNC_CYCLES + BIAS_WAIT_CYCLES + RELOCK_CYCLES, ratio, what)
        harness.check_no_loss(entered)
        check_lock_pin(harness, release)
        check_count(harness, ratio, what)
        worst = max(worst, cycles)
    return worst


async def fast_tdc_corners_case(harness, figures):
    ff_fast = drift_spread(corner_parameters("ff_cold"), 1.9, 7.0e-12)
    ss_fast = drift_spread(corner_parameters("ss_hot"), 1.9, 7.0e-12)
    runs = (
        ("ff_cold, G 1.9, cold starts at ratio 0", partial(fast_cold_starts, parameters=ff_fast, ratio=0)),
        ("ff_cold, G 1.9, cold starts at ratio 1", partial(fast_cold_starts, parameters=ff_fast, ratio=1)),
        ("ff_cold, G 1.9, ratio 0 to 1 to 3", partial(fast_band_steps, parameters=ff_fast)),
        ("ff_cold, G 1.9, ratio 1 to 3 to 1 to 3 in standby",
         partial(fast_ratio_in_standby, parameters=ff_fast)),
        ("ss_hot, G 1.9, cold starts at ratio 0", partial(fast_cold_starts, parameters=ss_fast, ratio=0)),
        ("ss_hot, G 1.9, cold starts at ratio 1", partial(fast_cold_starts, parameters=ss_fast, ratio=1)),
    )
    notes = []
    misses = []
    worst = 0
    for what, run in runs:
        harness.note(f"fast TDC on a corner plant: {what}")
        try:
            cycles = await run(harness)
        except AssertionError as failure:
            misses.append(f"{what}: {failure}")
            continue
        worst = max(worst, cycles)
        notes.append(f"{what} {us(cycles):.3f} us")
    figures["lock_us"] = us(worst)
    figures["misses"] = len(misses)
    if misses:
        raise AssertionError(f"{len(misses)} of {len(runs)} runs missed: " + "; ".join(misses))
    return "7 ps TDC steps on plants like the corners (approximate): " + "; ".join(notes)


@cocotb.test()
async def fast_tdc_corners(dut):
    await judge(dut, "fast_tdc_corners", fast_tdc_corners_case, 29)


# Lock on the last cycle of a relock budget

async def lock_at_budget_end_case(harness, figures):
    """Hold lock back through a relock until the cycle before its budget runs out, then let it rise on that edge.

    The logic's own lock_allowed net is forced low from the ratio change and released in the cycle whose
    closing edge is the budget's last, so the lock rises on the edge at which the budget ends.
    """
    dut = harness.dut
    await harness.cold_start(1)
    changed = await harness.change(ratio=2)
    dut.lock_allowed.value = Force(0)
    budget = RELOCK_CYCLES

    async def release_on_the_last_cycle():
        if int(dut.sequencer.relock_active.value) and int(dut.sequencer.relock_count.value) == budget - 1:
            dut.lock_allowed.value = Release()
            return True
        return False

    released = None
    while released is None and harness.now <= changed + budget + 8:
        first, last = await harness.run(1, release_on_the_last_cycle)
        if last:
            released = first
    if released is None:
        dut.lock_allowed.value = Release()
        raise AssertionError(f"the relock budget of {budget} cycles never reached its last cycle")
    if not harness.locked(released - 1, 2):
        raise AssertionError(f"the true phase was not locked {released - changed} cycles into the relock, so the "
                             "lock could not rise on the budget's last edge")

    # Judge the flags over a hold and the relock time in register 9
    await harness.run(HOLD_CYCLES)
    rise = next((index for index in range(released, harness.now) if harness.records[index].lock), None)
    if rise is None or rise != released + 1:
        raise AssertionError(f"lock rose at cycle {None if rise is None else rise - released} after the release, "
                             "not on the budget's last edge")
    check_lock_pin(harness, released)
    harness.check_no_loss(released)
    _, registers = await harness.run(1, harness.read_registers)
    recorded = field(registers, "cycles_to_lock")
    figures["cycles_to_lock"] = recorded
    if not budget - 1 <= recorded <= budget:
        raise AssertionError(f"register 9 reads {recorded} after a lock on the last cycle of a {budget}-cycle budget")
    return f"lock rose on the last edge of the {budget}-cycle budget, loss_of_lock stayed low, register 9 reads {recorded}"


@cocotb.test()
async def lock_at_budget_end(dut):
    await judge(dut, "lock_at_budget_end", lock_at_budget_end_case, 30)


# Cold starts over the divider's restart delay

async def restart_delay_sweep(harness, figures, band_scale):
    """Cold starts at ratio 0 on the ff_cold plant with the first div edge stepped over the restart delay.

    Every restart after the band search puts the first div edge the plant's fixed part plus 4 to 8 DCO cycles after
    the releasing edge, each count of whole cycles taken with the fraction at eight points, so the first code inside
    the span steps by about an eighth of a period. The plant's bands are scaled by band_scale.
    """
    parameters = corner_parameters("ff_cold")
    parameters = {**parameters, "band_hz": [value * band_scale for value in parameters["band_hz"]]}
    misses = []
    starts = 0
    worst = worst_pin = 0
    for whole in range(*RESTART_CYCLES):
        for fraction in (0.03, 0.155, 0.28, 0.405, 0.53, 0.655, 0.78, 0.905):
            what = f"{whole} + {fraction} cycles"
            starts += 1
            try:
                _, cycles = await harness.cold_start(0, parameters=parameters, restart=(whole, fraction))
                await check_normalised(harness, 0)
            except AssertionError as failure:
                misses.append(f"{what}: {failure}")
                harness.note(f"restart after {what}: {failure}")
                continue
            harness.note(f"restart after {what}: locked in {us(cycles):.3f} us, lock pin after "
                         f"{us(harness.lock_pin_cycles):.3f} us")
            worst, worst_pin = max(worst, cycles), max(worst_pin, harness.lock_pin_cycles)
    figures["lock_us"] = us(worst)
    figures["lock_pin_us"] = us(worst_pin)
    figures["misses"] = len(misses)
    if misses:
        raise AssertionError(f"{len(misses)} of {starts} cold starts missed: " + "; ".join(misses))
    return f"{starts} cold starts: worst lock {us(worst):.3f} us, lock pin after {us(worst_pin):.3f} us"


async def restart_delay_starts_case(harness, figures):
    return "ff_cold plant over the restart delay at ratio 0: " + await restart_delay_sweep(harness, figures, 1.0)


@cocotb.test()
async def restart_delay_starts(dut):
    await judge(dut, "restart_delay_starts", restart_delay_starts_case, 31)


async def restart_delay_low_bands_case(harness, figures):
    """The bands 0.3 % lower, so the search leaves band 0 at fine code 512 about 1.3 % slow, and the bring-in sweeps
    at ratio 0 again after the first drift step."""
    return ("ff_cold plant with its bands 0.3 % low over the restart delay at ratio 0: "
            + await restart_delay_sweep(harness, figures, 0.997))


@cocotb.test()
async def restart_delay_low_bands(dut):
    await judge(dut, "restart_delay_low_bands", restart_delay_low_bands_case, 31)
