#!/usr/bin/env python3
"""Device and delay tables"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

PDK = spicerun.PDK
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
LIMITS = ROOT / "signoff/ormsel.limits.toml"
BUILD = ROOT / "build/tables"
OUTPUT = ROOT / "doc/tables"
DEFAULT_CORNERS = ["tt", "ss_hot", "ff_cold"]
MADE_BY = "Made by scripts/tables.py"

# Drawn emitter of npn13G2 at Nx = 1 (PCell default 0.07 um x 0.9 um)
EMITTER_AREA_UM2 = 0.07 * 0.9

VDS = 0.6
VDS_STEP = 0.01
VCE = 1.0
MOS_WIDTH_UM = 1.0
MOS_LENGTHS_UM = [0.13, 0.26]
DENSITY_SERIES = [1.0, 1.5, 2.2, 3.3, 4.7, 6.8]
LOW_FREQUENCY = 1e6

# TDC inverter, rise and fall delay within 6% from FO1 to FO1 + 8 fF at tt
TDC_NMOS_UM = 1.0
TDC_PMOS_UM = 1.6
TDC_LOADS_FF = [0, 1, 2, 3, 4, 6, 8]

CML_TAILS_MA = [0.5, 1.0, 2.0]
CML_SWING_V = 0.3
CML_WIRES_FF = [0, 10]
CML_DEGENERATION_V = 0.2
RPPD_SHEET = 260.0
RPPD_END_OHM_UM = 35.0


class TableError(RuntimeError):
    pass


# Measurements

def _vectors(*arrays, minimum=2):
    """Equal-length finite float arrays, or TableError."""
    result = []
    for array in arrays:
        try:
            values = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"input is not numeric: {error}") from None
        if values.ndim != 1:
            raise TableError("input must be one-dimensional")
        if not np.all(np.isfinite(values)):
            raise TableError("input holds a value that is not finite")
        result.append(values)
    lengths = {len(values) for values in result}
    if len(lengths) != 1:
        raise TableError(f"inputs differ in length: {sorted(lengths)}")
    if lengths.pop() < minimum:
        raise TableError(f"input has fewer than {minimum} points")
    return result


def _increasing(values, name):
    if np.any(np.diff(values) <= 0):
        raise TableError(f"{name} must rise strictly")


def gm_over_id(vgs, current):
    """gm/ID (1/V) at each point of a DC sweep of the gate voltage."""
    vgs, current = _vectors(vgs, current, minimum=3)
    _increasing(vgs, "the swept voltage")
    if np.any(current <= 0):
        raise TableError("the current must be positive at every point")
    return np.gradient(np.log(current), vgs, edge_order=2)


def slope(x, y):
    """dy/dx at each point of a sweep."""
    x, y = _vectors(x, y, minimum=3)
    _increasing(x, "the swept value")
    return np.gradient(y, x, edge_order=2)


def unity_gain_frequency(frequency, gain):
    """Frequency where the magnitude of GAIN first falls through 1, interpolated in log-log."""
    frequency, gain = _vectors(frequency, gain)
    _increasing(frequency, "the frequency")
    if np.any(frequency <= 0):
        raise TableError("the frequency must be positive")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise TableError("the gain is not above 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise TableError("the gain never falls below 1")
    k = below[0]
    if magnitude[k] <= 0:
        raise TableError("the gain falls to zero")
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def crossings(time, signal, level, edge):
    """Interpolated times at which SIGNAL crosses LEVEL on EDGE ('rise' or 'fall')."""
    if edge not in ("rise", "fall"):
        raise TableError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, signal = _vectors(time, signal)
    _increasing(time, "the time")
    try:
        return measure.crossings(time, signal, level, edge)
    except measure.MeasureError as error:
        raise TableError(str(error)) from None


def delays(time, source, target, source_level, target_level, source_edge, target_edge):
    """Delay from each SOURCE crossing to the first TARGET crossing after it and before the next one."""
    starts = crossings(time, source, source_level, source_edge)
    ends = crossings(time, target, target_level, target_edge)
    if len(starts) == 0 or len(ends) == 0:
        raise TableError(f"no {source_edge} edge at the input or no {target_edge} edge at the output")
    bounds = np.append(starts[1:], np.inf)
    result = []
    for start, bound in zip(starts, bounds):
        later = ends[(ends > start) & (ends < bound)]
        if len(later):
            result.append(later[0] - start)
    if not result:
        raise TableError(f"no {target_edge} output edge follows a {source_edge} input edge")
    return np.array(result)


def transition(time, signal, low, high, edge):
    """Time between the 20% and 80% points of the swing LOW..HIGH on each edge."""
    if not high > low:
        raise TableError("the high level must lie above the low level")
    first, second = low + 0.2 * (high - low), low + 0.8 * (high - low)
    if edge == "fall":
        first, second = second, first
    return delays(time, signal, signal, first, second, edge, edge)


def at_densities(density, targets, *columns):
    """COLUMNS interpolated at TARGETS on a log scale of DENSITY."""
    density, *columns = _vectors(density, *columns)
    _increasing(density, "the density")
    targets = np.asarray(targets, dtype=float)
    if np.any(density <= 0) or np.any(targets <= 0):
        raise TableError("densities must be positive")
    if targets.min() < density[0] or targets.max() > density[-1]:
        raise TableError("a target lies outside the swept densities")
    x = np.log(density)
    return [np.interp(np.log(targets), x, column) for column in columns]


def series(low, high):
    """Values of the E6 series from LOW to HIGH."""
    if not 0 < low < high:
        raise TableError("the range must be positive and rising")
    values = []
    for decade in range(int(np.floor(np.log10(low))) - 1, int(np.ceil(np.log10(high))) + 1):
        for mantissa in DENSITY_SERIES:
            value = round(mantissa * 10.0 ** decade, 12)
            if low <= value <= high:
                values.append(value)
    return values


# Corners and run folders

def corners(names):
    """Corner settings from the specification's limits, in the order asked."""
    table = tomllib.loads(LIMITS.read_text())
    known = {entry["name"]: entry for entry in table.get("corner", [])}
    chosen = []
    for name in names:
        if name not in known:
            raise TableError(f"corner {name} is not in {LIMITS.relative_to(ROOT)}")
        entry = known[name]
        chosen.append({
            "name": name,
            "mos": f"mos_{entry['process']}",
            "hbt": f"hbt_{entry.get('hbt', 'typ')}",
            "res": f"res_{entry.get('res', 'typ')}",
            "cap": f"cap_{entry.get('cap', 'typ')}",
            "vdd": float(entry["vdd"]),
            "vcc": float(entry["params"]["vcc"]),
            "temp": float(entry["temp"]),
        })
    return chosen


def folder(corner):
    path = BUILD / corner["name"]
    path.mkdir(parents=True, exist_ok=True)
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        raise TableError(f"no OSDI models under {OSDI}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return path


def header(corner, stdcells=False):
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib {corner['mos']}",
        f".lib {MODELS}/cornerHBT.lib {corner['hbt']}",
        f".lib {MODELS}/cornerRES.lib {corner['res']}",
        f".lib {MODELS}/cornerCAP.lib {corner['cap']}",
    ]
    if stdcells:
        lines.append(f".include {spicerun.STDCELL_SPICE}")
    lines += [
        f".param vdd={corner['vdd']} vcc={corner['vcc']}",
        f".temp {corner['temp']}",
        ".options method=trap",
    ]
    return "\n".join(lines) + "\n"


def label(corner):
    return (f"corner {corner['name']} ({corner['mos']}, {corner['hbt']}, {corner['res']}, {corner['cap']}, "
            f"vdd {corner['vdd']:g} V, vcc {corner['vcc']:g} V, {corner['temp']:g} C)")


def simulate(path, name, deck):
    try:
        return spicerun.run(path, name, deck)
    except spicerun.BenchError as error:
        raise TableError(str(error)) from None


def read(path):
    try:
        return spicerun.read_table(path)
    except spicerun.BenchError as error:
        raise TableError(str(error)) from None


def junctions(width_um):
    """Drain and source area and perimeter for one finger with 0.34 um diffusion."""
    extent = 0.34
    area = width_um * extent * 1e-12
    perimeter = 2 * (width_um + extent) * 1e-6
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# MOS gm/ID, fT and intrinsic gain

def mos_table(path, corner, device, length):
    sign = 1 if device == "nmos" else -1
    model = f"sg13_lv_{device}"
    size = f"w={MOS_WIDTH_UM}u l={length}u ng=1 {junctions(MOS_WIDTH_UM)}"
    name = f"{device}_l{round(length * 1000)}"
    vdd = corner["vdd"]

    # Sweep the gate at three drain voltages
    deck = f"""* {device} L {length} um gate sweep
{header(corner)}
vg g 0 0
vd d 0 {sign * VDS}
vdl dl 0 {sign * (VDS - VDS_STEP)}
vdh dh 0 {sign * (VDS + VDS_STEP)}
xm d g 0 0 {model} {size}
xml dl g 0 0 {model} {size}
xmh dh g 0 0 {model} {size}
.control
dc vg 0 {sign * vdd} {sign * 0.001}
let id = abs(i(vd))
let idl = abs(i(vdl))
let idh = abs(i(vdh))
set wr_singlescale
set wr_vecnames
wrdata {name}_dc.txt id idl idh
.endc
.end
"""
    simulate(path, f"{name}_dc", deck)
    sweep = read(path / f"{name}_dc.txt")
    vgs = sign * sweep["v-sweep"]
    current = sweep["id"]
    density = current / MOS_WIDTH_UM * 1e6

    # Pick the table densities inside the swept range
    keep = vgs >= 0.05
    targets = series(max(0.01, 3 * density[keep][0]), density[-1])
    if len(targets) < 10:
        raise TableError(f"{name} sweeps only {density[0]:.3g} to {density[-1]:.3g} uA/um")
    ratio = gm_over_id(vgs[keep], current[keep])
    gds = (sweep["idh"] - sweep["idl"]) / (2 * VDS_STEP)
    gm = ratio * current[keep]
    gain = gm / gds[keep]
    target_vgs, target_ratio, target_gain = at_densities(density[keep], targets, vgs[keep], ratio, gain)

    # Run AC at each table point, one device driven at the gate and one at the drain
    lines = [f"* {device} L {length} um small signal", header(corner),
             "vga ga 0 0 ac 1", f"vda da 0 {sign * VDS}",
             "vgb gb 0 0", f"vdb db 0 {sign * VDS} ac 1",
             f"xma da ga 0 0 {model} {size}", f"xmb db gb 0 0 {model} {size}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, value in enumerate(target_vgs):
        lines += [f"alter vga dc = {sign * value:.6f}", f"alter vgb dc = {sign * value:.6f}",
                  "ac dec 10 1e4 1e12",
                  "let h21 = mag(i(vda) / i(vga))",
                  "let cgg = abs(imag(i(vga))) / (2 * pi * real(frequency))",
                  "let gm = abs(real(i(vda)))",
                  "let cdd = abs(imag(i(vdb))) / (2 * pi * real(frequency))",
                  "let gds = abs(real(i(vdb)))",
                  f"wrdata {name}_ac{index:02d}.txt h21 cgg gm cdd gds"]
    lines += [".endc", ".end"]
    simulate(path, f"{name}_ac", "\n".join(lines))

    rows = []
    for index, value in enumerate(targets):
        small = read(path / f"{name}_ac{index:02d}.txt")
        low_point = int(np.argmin(np.abs(small["frequency"] - LOW_FREQUENCY)))
        ft = unity_gain_frequency(small["frequency"], small["h21"])
        gm_ac = small["gm"][low_point]
        gm_dc = target_ratio[index] * value * MOS_WIDTH_UM * 1e-6
        gain_ac = gm_ac / small["gds"][low_point]
        if abs(gm_ac / gm_dc - 1) > 0.05 or abs(gain_ac / target_gain[index] - 1) > 0.05:
            raise TableError(f"{name} at {value} uA/um: the DC sweep gives gm {gm_dc:.4g} S and gm/gds "
                             f"{target_gain[index]:.4g}, but AC gives {gm_ac:.4g} S and {gain_ac:.4g}")
        rows.append({
            "id_w_ua_um": value,
            "vgs_mv": 1000 * target_vgs[index],
            "gm_id_per_v": target_ratio[index],
            "gm_gds": target_gain[index],
            "ft_ghz": ft / 1e9,
            "cgg_ff_um": small["cgg"][low_point] * 1e15 / MOS_WIDTH_UM,
            "cdd_ff_um": small["cdd"][low_point] * 1e15 / MOS_WIDTH_UM,
        })
    return name, rows


# HBT fT and Vbe

def hbt_table(path, corner):
    name = "npn13g2"

    # Sweep the base at fixed Vce
    deck = f"""* npn13G2 base sweep
{header(corner)}
vb b 0 0
vc c 0 {VCE}
xq c b 0 0 npn13G2 Nx=1
.control
dc vb 0.4 1.1 0.001
let ic = -i(vc)
let ib = -i(vb)
set wr_singlescale
set wr_vecnames
wrdata {name}_dc.txt ic ib
.endc
.end
"""
    simulate(path, f"{name}_dc", deck)
    sweep = read(path / f"{name}_dc.txt")
    vbe, collector, base = sweep["v-sweep"], sweep["ic"], sweep["ib"]
    keep = collector > 1e-9
    vbe, collector, base = vbe[keep], collector[keep], base[keep]
    _increasing(collector, "the collector current")
    transconductance = slope(vbe, collector)
    targets = series(1.0, min(6000.0, collector[-1] * 1e6))
    target_vbe, target_gm, target_base = at_densities(collector * 1e6, targets, vbe, transconductance, base)

    # Run AC at each table point
    lines = ["* npn13G2 small signal", header(corner), "vb b 0 0 ac 1", f"vc c 0 {VCE}",
             "xq c b 0 0 npn13G2 Nx=1", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, value in enumerate(target_vbe):
        lines += [f"alter vb dc = {value:.6f}", "ac dec 10 1e6 3e12",
                  "let h21 = mag(i(vc) / i(vb))",
                  "let cin = abs(imag(i(vb))) / (2 * pi * real(frequency))",
                  f"wrdata {name}_ac{index:02d}.txt h21 cin"]
    lines += [".endc", ".end"]
    simulate(path, f"{name}_ac", "\n".join(lines))

    rows = []
    for index, value in enumerate(targets):
        small = read(path / f"{name}_ac{index:02d}.txt")
        low_point = int(np.argmin(np.abs(small["frequency"] - LOW_FREQUENCY)))
        rows.append({
            "ic_ua": value,
            "jc_ma_um2": value / 1000 / EMITTER_AREA_UM2,
            "vbe_mv": 1000 * target_vbe[index],
            "gm_ms": 1000 * target_gm[index],
            "beta": value * 1e-6 / target_base[index],
            "ft_ghz": unity_gain_frequency(small["frequency"], small["h21"]) / 1e9,
            "cin_ff": small["cin"][low_point] * 1e15,
        })
    return name, rows


# Inverter delays

def inverter_rows(path, corner):
    vdd = corner["vdd"]
    period = 2e-9
    lines = ["* inverter delays", header(corner, stdcells=True),
             ".subckt tdc_inv a y vdd vss",
             f"xn y a vss vss sg13_lv_nmos w={TDC_NMOS_UM}u l=0.13u ng=1 {junctions(TDC_NMOS_UM)}",
             f"xp y a vdd vdd sg13_lv_pmos w={TDC_PMOS_UM}u l=0.13u ng=1 {junctions(TDC_PMOS_UM)}",
             ".ends",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0",
             f"vin src 0 pulse(0 {vdd} 100p 40p 40p {period / 2 - 40e-12} {period})"]

    # Build the kit inverter at fan-out 4, each load driving four more
    lines += ["rk src ka 50", "xk0 kb ka vdd vss sg13g2_inv_1"]
    lines += [f"xkd{k} kd{k} kb vdd vss sg13g2_inv_1" for k in range(3)]
    lines += ["xkdut ky kb vdd vss sg13g2_inv_1"]
    for k in range(4):
        lines.append(f"xkl{k} kl{k} ky vdd vss sg13g2_inv_1")
        lines += [f"xkm{k}{j} km{k}{j} kl{k} vdd vss sg13g2_inv_1" for j in range(4)]

    # Build the TDC inverter at fan-out 1 with added load
    for load in TDC_LOADS_FF:
        lines += [f"rt{load} src t{load}a 50",
                  f"xt{load}s t{load}a t{load}b vdd vss tdc_inv",
                  f"xt{load}d t{load}b t{load}y vdd vss tdc_inv",
                  f"xt{load}l t{load}y t{load}z vdd vss tdc_inv",
                  f"xt{load}m t{load}z t{load}w vdd vss tdc_inv"]
        if load:
            lines.append(f"xt{load}c t{load}y vss cparasitic c={load}f")
    probes = ["v(kb)", "v(ky)"] + [f"v(t{load}b) v(t{load}y)" for load in TDC_LOADS_FF]
    lines += [".control", f"tran 0.2p {2 * period} 0 0.2p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata inverter_tran.txt {' '.join(probes)}", ".endc", ".end"]
    simulate(path, "inverter", "\n".join(lines))
    wave = read(path / "inverter_tran.txt")
    time = wave["time"]

    cases = [("sg13g2_inv_1", "FO4", "kb", "ky")]
    cases += [(f"tdc_inv {TDC_NMOS_UM:g}/{TDC_PMOS_UM:g}", f"FO1 + {load} fF", f"t{load}b", f"t{load}y")
              for load in TDC_LOADS_FF]
    rows = []
    for cell, load, node_in, node_out in cases:
        source, target = wave[f"v({node_in})"], wave[f"v({node_out})"]
        fall = delays(time, source, target, vdd / 2, vdd / 2, "rise", "fall")[-1]
        rise = delays(time, source, target, vdd / 2, vdd / 2, "fall", "rise")[-1]
        rows.append({
            "corner": corner["name"], "cell": cell, "load": load,
            "tphl_ps": fall * 1e12, "tplh_ps": rise * 1e12, "tp_ps": (fall + rise) / 2 * 1e12,
            "fall_ps": transition(time, target, 0, vdd, "fall")[-1] * 1e12,
            "rise_ps": transition(time, target, 0, vdd, "rise")[-1] * 1e12,
        })
    return rows


# CML pair delays

def rppd_length(resistance, width):
    """Length (um) of an rppd of WIDTH (um) for RESISTANCE at the typical sheet and end resistance."""
    length = (resistance * width - 2 * RPPD_END_OHM_UM) / RPPD_SHEET
    if length < 0.4:
        raise TableError(f"an rppd of {resistance:.0f} ohm needs a wider resistor than {width} um")
    return length


def cml_rows(path, corner):
    vcc = corner["vcc"]
    half = 500e-12
    lines = ["* CML pair delays", header(corner), "vsup vcc 0 {vcc}"]
    subckts = []
    chains = []
    for tail in CML_TAILS_MA:
        current = tail * 1e-3
        load = CML_SWING_V / current
        degeneration = CML_DEGENERATION_V / current
        width_load = max(1.0, round(tail, 1))
        width_tail = max(1.0, round(2 * tail, 1))
        length_load = rppd_length(load, width_load)
        length_tail = rppd_length(degeneration, width_tail)
        pair = f"cml{round(tail * 1000)}"
        subckts += [f".subckt {pair} inp inn outp outn vt vcc vss",
                    "xq1 outn inp e vss npn13G2 Nx=1", "xq2 outp inn e vss npn13G2 Nx=1",
                    "xq3 e vt s vss npn13G2 Nx=1",
                    f"xr1 vcc outn vss rppd w={width_load:g}u l={length_load:.3f}u",
                    f"xr2 vcc outp vss rppd w={width_load:g}u l={length_load:.3f}u",
                    f"xr3 s vss vss rppd w={width_tail:g}u l={length_tail:.3f}u", ".ends"]

        # Mirror the tail current from an ideal reference
        bias = f"b{round(tail * 1000)}"
        lines += [f"i{bias} vcc {bias} {current}", f"xq{bias} {bias} {bias} s{bias} 0 npn13G2 Nx=1",
                  f"xr{bias} s{bias} 0 0 rppd w={width_tail:g}u l={length_tail:.3f}u",
                  f"c{bias} {bias} 0 1p"]

        # Drive each chain from a source with a CML output impedance
        for wire in CML_WIRES_FF:
            chain = f"{pair}w{wire}"
            chains.append((tail, wire, chain, load))
            high, low = vcc, vcc - CML_SWING_V
            lines += [f"vp{chain} sp{chain} 0 pulse({low} {high} 100p 30p 30p {half - 30e-12} {2 * half})",
                      f"vn{chain} sn{chain} 0 pulse({high} {low} 100p 30p 30p {half - 30e-12} {2 * half})",
                      f"rp{chain} sp{chain} {chain}ap {load:.1f}", f"rn{chain} sn{chain} {chain}an {load:.1f}"]
            stages = ["a", "b", "c", "d", "e"]
            for first, second in zip(stages, stages[1:]):
                lines.append(f"x{chain}{first} {chain}{first}p {chain}{first}n {chain}{second}p {chain}{second}n "
                             f"{bias} vcc 0 {pair}")
                if wire:
                    lines += [f"xw{chain}{second}p {chain}{second}p 0 cparasitic c={wire}f",
                              f"xw{chain}{second}n {chain}{second}n 0 cparasitic c={wire}f"]
    lines[2:2] = subckts
    probes = [f"v({chain}bp) v({chain}bn) v({chain}cp) v({chain}cn)" for _, _, chain, _ in chains]
    lines += [".control", f"tran 0.2p {6 * half} 0 0.2p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata cml_tran.txt {' '.join(probes)}", ".endc", ".end"]
    simulate(path, "cml", "\n".join(lines))
    wave = read(path / "cml_tran.txt")
    time = wave["time"]

    # Measure the middle pair, driven and loaded by like pairs
    rows = []
    settled = time > 2 * half
    for tail, wire, chain, load in chains:
        source = wave[f"v({chain}bp)"] - wave[f"v({chain}bn)"]
        target = wave[f"v({chain}cp)"] - wave[f"v({chain}cn)"]
        rise = delays(time, source, target, 0, 0, "rise", "rise")[-1]
        fall = delays(time, source, target, 0, 0, "fall", "fall")[-1]
        output = wave[f"v({chain}cp)"][settled]
        swing = output.max() - output.min()
        rows.append({
            "corner": corner["name"], "tail_ma": tail, "load_ohm": load, "wire_ff": wire,
            "swing_mv": 1000 * swing, "tp_rise_ps": rise * 1e12, "tp_fall_ps": fall * 1e12,
            "tp_ps": (rise + fall) / 2 * 1e12,
            "transition_ps": transition(time, target, -swing, swing, "rise")[-1] * 1e12,
        })
    return rows


# Output files

def write_csv(name, first_line, rows, digits=4):
    path = OUTPUT / f"{name}.csv"
    columns = list(rows[0])
    with path.open("w", newline="") as handle:
        handle.write(f"# {first_line}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[key]:.{digits}g}" if isinstance(row[key], float) else row[key] for key in columns])
    spicerun.log(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")
    return path


def plot_mos(corner, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4.2))
    for name, rows in tables.items():
        density = [row["id_w_ua_um"] for row in rows]
        axes[0].semilogx(density, [row["gm_id_per_v"] for row in rows], marker=".", label=name)
        axes[1].loglog(density, [row["ft_ghz"] for row in rows], marker=".", label=name)
        axes[2].semilogx(density, [row["gm_gds"] for row in rows], marker=".", label=name)
    for axis, title in zip(axes, ["gm/ID (1/V)", "fT (GHz)", "gm/gds"]):
        axis.set_xlabel("ID/W (uA/um)")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend()
    figure.suptitle(f"{MADE_BY}\nsg13_lv MOS at |Vds| {VDS} V, {label(corner)}", fontsize=9)
    figure.tight_layout()
    path = OUTPUT / f"mos_{corner['name']}.png"
    figure.savefig(path, dpi=90, metadata={"Software": MADE_BY})
    plt.close(figure)
    spicerun.log(f"wrote {path.relative_to(ROOT)}")


def plot_hbt(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2))
    for name, rows in tables.items():
        current = [row["ic_ua"] / 1000 for row in rows]
        axes[0].semilogx(current, [row["ft_ghz"] for row in rows], marker=".", label=name)
        axes[1].semilogx(current, [row["vbe_mv"] for row in rows], marker=".", label=name)
    for axis, title in zip(axes, ["fT (GHz)", "Vbe (mV)"]):
        axis.set_xlabel("Ic (mA)")
        axis.set_title(title)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend()
    figure.suptitle(f"{MADE_BY}\nnpn13G2 Nx 1 at Vce {VCE} V", fontsize=9)
    figure.tight_layout()
    path = OUTPUT / "npn13g2.png"
    figure.savefig(path, dpi=90, metadata={"Software": MADE_BY})
    plt.close(figure)
    spicerun.log(f"wrote {path.relative_to(ROOT)}")


COLUMNS = {
    "id_w_ua_um": "drain current per gate width (uA/um)",
    "vgs_mv": "gate-source voltage magnitude (mV)",
    "gm_id_per_v": "gm/ID from the DC sweep (1/V)",
    "gm_gds": "intrinsic gain gm/gds, with gds from drain steps of 10 mV either side",
    "ft_ghz": "frequency at which the short-circuit current gain (id/ig or ic/ib) falls to 1 (GHz)",
    "cgg_ff_um": "gate capacitance per width at 1 MHz (fF/um)",
    "cdd_ff_um": "drain capacitance per width at 1 MHz, junction and overlap (fF/um)",
    "ic_ua": "collector current (uA)",
    "jc_ma_um2": "collector current per drawn emitter area (mA/um2)",
    "vbe_mv": "base-emitter voltage (mV)",
    "gm_ms": "transconductance dIc/dVbe (mS)",
    "beta": "DC current gain Ic/Ib",
    "cin_ff": "base input capacitance at 1 MHz (fF)",
    "corner": "corner name",
    "cell": "inverter, with its NMOS and PMOS widths in um",
    "load": "fan-out in like cells and added cparasitic",
    "tphl_ps": "input rising to output falling (ps)",
    "tplh_ps": "input falling to output rising (ps)",
    "tp_ps": "mean of the two delays (ps)",
    "fall_ps": "output fall time, 80% to 20% (ps)",
    "rise_ps": "output rise time, 20% to 80% (ps)",
    "tail_ma": "tail current (mA)",
    "load_ohm": "design value of each rppd load (ohm)",
    "wire_ff": "cparasitic on each output (fF)",
    "swing_mv": "single-ended peak-to-peak output (mV)",
    "tp_rise_ps": "differential input rising to differential output rising (ps)",
    "tp_fall_ps": "differential input falling to differential output falling (ps)",
    "transition_ps": "differential output rise time, 20% to 80% (ps)",
}


def describe(stem):
    if stem == "npn13g2":
        return f"npn13G2 at Nx = 1 and Vce = {VCE} V against Ic"
    device, length = stem.split("_")
    return f"sg13_lv_{device} at L = {int(length[1:]) / 1000:g} um against ID/W"


def write_index(written, chosen, hbts):
    names = [corner["name"] for corner in chosen]
    lines = [f"<!-- {MADE_BY}. Edit the script and run `make tables` instead of editing this file. -->",
             "# Device and delay tables", "",
             "These tables are generated with ngspice from the IHP SG13G2 corner libraries. "
             "They give the figures that you size devices from, so cite the table and row beside "
             "each size in a SPICE file, for example `* 10 uA/um (nmos_l130_tt.csv)`.", "",
             "Every CSV file begins with one comment line that names the script and the corner, "
             "followed by a header row. Skip lines that begin with `#` when you read them.", "",
             "## Corners", "",
             "| Corner | MOS | HBT | Resistor | Capacitor | vdd (V) | vcc (V) | Temperature (C) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in chosen:
        lines.append(f"| {corner['name']} | {corner['mos']} | {corner['hbt']} | {corner['res']} | {corner['cap']} | "
                     f"{corner['vdd']:g} | {corner['vcc']:g} | {corner['temp']:g} |")

    # List the device tables
    lines += ["", "## Device tables", "",
              f"Each MOS table holds one device of W = {MOS_WIDTH_UM:g} um in one finger at |Vds| = {VDS} V, "
              "with the source on the bulk. The rows lie on the E6 series of ID/W up to the current at "
              "|Vgs| = vdd of the corner, interpolated from a 1 mV gate sweep. The capacitances and fT come "
              "from an AC run at each row's bias, and the script stops if the AC gm or gm/gds differs from "
              "the DC sweep by more than 5%.", "",
              f"The npn13G2 table holds one device at Nx = 1 and Vce = {VCE} V, with the emitter and substrate "
              f"grounded. Its drawn emitter area is {EMITTER_AREA_UM2:.3f} um2. Self-heating is on in the kit's "
              "model (about 11 K/mW at Nx = 1), so the rows at high current include the device's own "
              "temperature rise.", "",
              "| File | Device | Columns |", "|---|---|---|"]
    stems = []
    for _, kind, columns, stem in written:
        if kind == "device" and stem not in stems:
            stems.append(stem)
            lines.append(f"| {stem}_CORNER.csv | {describe(stem)} | {', '.join(columns)} |")
    lines += ["", f"CORNER is one of {', '.join(names)}.", "",
              "| Corner | Peak fT of npn13G2 (GHz) | Ic at the peak row (mA) | Vbe at the peak row (mV) |",
              "|---|---|---|---|"]
    for name, rows in hbts.items():
        peak = max(rows, key=lambda row: row["ft_ghz"])
        lines.append(f"| {name} | {peak['ft_ghz']:.0f} | {peak['ic_ua'] / 1000:.2g} | {peak['vbe_mv']:.0f} |")

    # Describe the delay tables
    lines += ["", "## Delay tables", "",
              "Each delay is taken between 50% crossings on the last full cycle of a transient, "
              "and the driving stage and the load are made of the same cells as the measured stage.", "",
              "inverter_delay.csv holds the kit inverter sg13g2_inv_1 at fan-out 4, with each load "
              f"driving four more, and a thin-oxide inverter tdc_inv (sg13_lv_nmos {TDC_NMOS_UM:g} um, "
              f"sg13_lv_pmos {TDC_PMOS_UM:g} um, both L = 0.13 um) for the TDC chains. tdc_inv drives one "
              "like inverter and an added cparasitic, so the difference between two rows gives the step of "
              "a Vernier pair. The input is a 40 ps ramp through 50 ohm into a stage of the same cell.", "",
              f"cml_delay.csv holds an npn13G2 pair (Nx = 1) with rppd loads sized for {1000 * CML_SWING_V:.0f} mV "
              "at tt, driven by a like pair and loading a like pair. No emitter followers are used, so each "
              "pair is driven at a common mode of vcc less half the swing. The tail is an npn13G2 with "
              f"{1000 * CML_DEGENERATION_V:.0f} mV on its rppd emitter resistor, mirrored from an ideal "
              "reference, so the swing follows the rppd corner. Delays are taken between zero crossings "
              "of the differential input and output.", "",
              "| File | Columns |", "|---|---|"]
    for name, kind, columns, _ in written:
        if kind == "delay":
            lines.append(f"| {name}.csv | {', '.join(columns)} |")

    # Explain every column
    used = []
    for _, _, columns, _ in written:
        used += [column for column in columns if column not in used]
    lines += ["", "## Columns", "", "| Column | Meaning |", "|---|---|"]
    lines += [f"| {column} | {COLUMNS[column]} |" for column in used]

    lines += ["", "## Plots", "",
              "mos_CORNER.png shows gm/ID, fT and gm/gds against ID/W for the MOS tables of a corner, "
              "and npn13g2.png shows fT and Vbe against Ic at every corner.", "",
              "## Regenerating", "",
              "Run `make tables` from the repository root. It takes about two minutes and runs one ngspice "
              "at a time, with one thread, in build/tables/CORNER. `python3 scripts/tables.py tt` remakes "
              "the tables of one corner, and the delay tables, npn13g2.png and this index then hold "
              "that corner alone.", ""]
    path = OUTPUT / "index.md"
    path.write_text("\n".join(lines))
    spicerun.log(f"wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=DEFAULT_CORNERS)
    arguments = parser.parse_args()
    chosen = corners(arguments.corners)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    written = []
    inverters, pairs, hbts = [], [], {}

    for corner in chosen:
        path = folder(corner)
        spicerun.log(f"corner {corner['name']}")

        # Characterise the MOS devices
        mos = {}
        for device in ("nmos", "pmos"):
            for length in MOS_LENGTHS_UM:
                name, rows = mos_table(path, corner, device, length)
                table = f"{name}_{corner['name']}"
                write_csv(table, f"{MADE_BY} at {label(corner)}", rows)
                written.append((table, "device", list(rows[0]), name))
                mos[name] = rows
        plot_mos(corner, mos)

        # Characterise the HBT
        name, rows = hbt_table(path, corner)
        table = f"{name}_{corner['name']}"
        write_csv(table, f"{MADE_BY} at {label(corner)}", rows)
        written.append((table, "device", list(rows[0]), name))
        hbts[corner["name"]] = rows

        # Measure the delays
        inverters += inverter_rows(path, corner)
        pairs += cml_rows(path, corner)

    plot_hbt(hbts)
    names = ", ".join(corner["name"] for corner in chosen)
    write_csv("inverter_delay", f"{MADE_BY} at corners {names}", inverters)
    written.append(("inverter_delay", "delay", list(inverters[0]), "inverter_delay"))
    write_csv("cml_delay", f"{MADE_BY} at corners {names}", pairs)
    written.append(("cml_delay", "delay", list(pairs[0]), "cml_delay"))
    write_index(written, chosen, hbts)


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
