"""Loop-model parameters from the block decks in benches/model/."""

import math
import pathlib
import re

import numpy as np

from model import resonator_fit, spice

VCM_V = 0.9
EDGE_V = 0.6                 # differential output where the edge gain is taken
CLIP_DROP_DB = 20.0          # gain drop from the centre that defines the clipping level
BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"
GATES = ("ap", "an", "bp", "bn")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class BlockFigureError(RuntimeError):
    pass


# netlist reading

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise BlockFigureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_ports_and_lines(text, name):
    """Ports and element lines of one subcircuit, continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockFigureError(f"continuation line without a line to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body, ports, inside = [], [], False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if inside and words[0] == ".ends":
            return ports, body
        if inside and words[0] == ".subckt":
            break
        if inside:
            body.append(line)
    raise BlockFigureError(f"no complete subcircuit {name} in the netlist")


def subckt_lines(text, name):
    """Element lines of one subcircuit, continuations joined, comments dropped, lower case."""
    return subckt_ports_and_lines(text, name)[1]


def flat_capacitors(text, name, prefix="", nets=None):
    """capacitors() of a subcircuit and of the subcircuits that it instantiates from the same
    netlist, with their nets named as in the top one (a port by the net it is joined to, an
    inner net as instance.net)."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text.lower(), re.MULTILINE))
    ports, lines = subckt_ports_and_lines(text, name)

    def net(node):
        return node if nets is None else nets.get(node, prefix + node)

    found = [(net(first), net(second), value) for first, second, value in capacitors(lines)]
    for line in lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if not words[0].startswith("x") or MIM in words or not nodes or nodes[-1] not in defined:
            continue
        child_ports, _ = subckt_ports_and_lines(text, nodes[-1])
        if len(child_ports) != len(nodes) - 1:
            raise BlockFigureError(f"{words[0]}: {len(nodes) - 1} nodes for the {len(child_ports)} ports of {nodes[-1]}")
        joined = dict(zip(child_ports, (net(node) for node in nodes[:-1])))
        found += flat_capacitors(text, nodes[-1], f"{prefix}{words[0]}.", joined)
    return found


def capacitors(lines):
    """(node, node, farads) of plain capacitors and (node, node, (w, l, mult)) of MIM instances."""
    found = []
    for line in lines:
        words = line.split()
        if words[0].startswith("c"):
            if len(words) < 4:
                raise BlockFigureError(f"capacitor without a value: {line!r}")
            value = words[3].split("=", 1)[1] if words[3].startswith("c=") else words[3]
            found.append((words[1], words[2], spice_number(value)))
        elif words[0].startswith("x") and MIM in words:
            settings = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise BlockFigureError(f"MIM capacitor without w and l: {line!r}")
            mult = spice_number(settings.get("mult", settings.get("m", "1")))
            found.append((words[1], words[2], (spice_number(settings["w"]), spice_number(settings["l"]), mult)))
    return found


def capacitance(caps, node, others=None, mim_ca=0.0, mim_dw=0.0, mim=True):
    """Farads between node and any of others (any node at all if None).

    mim_ca (fF/um2) and mim_dw (um) are the kit's MIM constants at the corner."""
    total = 0.0
    for first, second, value in caps:
        if node not in (first, second):
            continue
        other = second if first == node else first
        if others is not None and other not in others:
            continue
        if isinstance(value, tuple):
            if mim:
                width, length, mult = value
                total += mim_ca * 1e-15 * (width + mim_dw) * (length + mim_dw) * mult
        else:
            total += value
    return total


def network(netlist_text, resonator):
    """Capacitors and net prefix of a resonator's switched-capacitor network.

    res1 is flat when it comes extracted (nets xnet_...); a schematic res1 holds p2p1."""
    if resonator == "res1":
        caps = capacitors(subckt_lines(netlist_text, "res1"))
        if any(node.startswith("xnet_") for first, second, _ in caps for node in (first, second)):
            return caps, "xnet_"
        return flat_capacitors(netlist_text, "p2p1"), ""
    return flat_capacitors(netlist_text, "p2p2"), ""


def network_capacitors(netlist_text, resonator, mim_ca, mim_dw):
    """Input capacitor of each gate (ap, an, bp, bn) and the mean rotating capacitor, in farads."""
    caps, prefix = network(netlist_text, resonator)
    inputs = {}
    for gate in GATES:
        plates = [f"{prefix}{gate}_b", f"{prefix}{gate}_c"]
        inputs[gate] = capacitance(caps, f"{prefix}{gate}_t", plates, mim_ca, mim_dw)
    rotating = [capacitance(caps, f"{prefix}k{k}{side}_g", [f"{prefix}k{k}{side}_o"], mim_ca, mim_dw)
                for k in range(3) for side in "pn"]
    if min(inputs.values()) <= 0 or min(rotating) <= 0:
        raise BlockFigureError(f"{resonator}: input or feedback capacitors not found in the netlist")
    return inputs, float(np.mean(rotating))


def output_loads(netlist_text, mim_ca, mim_dw):
    """Load on one output of each resonator outside its OTA, in farads.

    res1: the wiring capacitors on VOUTP of the extracted netlist. Its MIM capacitors on VOUTP
    belong to the OTA, which the noise deck holds as a schematic. res2: the load capacitors of
    cells/res2.spice and the wire load in p2p2."""
    first = capacitance(network(netlist_text, "res1")[0], "voutp", mim=False)
    cell = capacitors(subckt_lines((spice.ROOT / "cells" / "res2.spice").read_text(), "res2"))
    second = capacitance(cell, "voutp", None, mim_ca, mim_dw)
    second += capacitance(network(netlist_text, "res2")[0], "voutp", mim=False)
    return first, second


def read_netlist(netlist):
    try:
        return pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BlockFigureError(f"{netlist}: cannot read ({error.strerror})") from error


# deck figures

def figure(figures, name):
    try:
        value = float(figures[name])
    except KeyError as error:
        raise BlockFigureError(f"the deck printed no {name}") from error
    if not math.isfinite(value):
        raise BlockFigureError(f"{name} is {value}")
    return value


def series(figures, prefix):
    """Values printed as PREFIX_0, PREFIX_1, ... in index order; a gap or an empty series raises."""
    pattern = re.compile(re.escape(prefix) + r"_(\d+)")
    indices = sorted(int(match.group(1)) for match in map(pattern.fullmatch, figures) if match)
    if not indices or indices != list(range(len(indices))):
        raise BlockFigureError(f"the deck printed no complete series {prefix}_0, {prefix}_1, ...")
    return np.array([figure(figures, f"{prefix}_{index}") for index in indices])


# fits

def gain_curve(vod, gain_db, edge_v=EDGE_V, drop_db=CLIP_DROP_DB):
    """Centre gain, gain at +-edge_v, and where the gain has dropped drop_db, on each side.

    The clipping level is the first crossing going out from the centre; further out the
    incremental gain of a saturated stage can rise again and is not looked at."""
    vod = np.asarray(vod, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vod.shape != gain_db.shape or vod.size < 5 or not np.all(np.isfinite(vod) & np.isfinite(gain_db)):
        raise BlockFigureError("gain curve: output and gain lists differ or hold too few finite points")
    if np.any(np.diff(vod) <= 0):
        raise BlockFigureError("gain curve: the output does not rise from one point to the next")
    if not (vod[0] < -edge_v and vod[-1] > edge_v):
        raise BlockFigureError(f"gain curve: the sweep does not reach +-{edge_v} V")
    centre = float(np.interp(0.0, vod, gain_db))
    limit = centre - drop_db
    clip = {}
    for side, order in (("pos", np.flatnonzero(vod >= 0)), ("neg", np.flatnonzero(vod <= 0)[::-1])):
        below = [index for index in order if gain_db[index] < limit]
        if not below or below[0] == order[0]:
            raise BlockFigureError(f"gain curve: no drop of {drop_db} dB on the {side} side of the sweep")
        inner, outer = below[0] - (1 if side == "pos" else -1), below[0]
        share = (gain_db[inner] - limit) / (gain_db[inner] - gain_db[outer])
        clip[side] = abs(vod[inner] + share * (vod[outer] - vod[inner]))
    edge_pos = float(np.interp(edge_v, vod, gain_db))
    edge_neg = float(np.interp(-edge_v, vod, gain_db))
    return {"a0_db": centre, "a_edge_db": min(edge_pos, edge_neg), "clip_v": min(clip.values()),
            "a_edge_pos_db": edge_pos, "a_edge_neg_db": edge_neg,
            "clip_pos_v": clip["pos"], "clip_neg_v": clip["neg"]}


def feedback_factor(figures, stage, spread=0.005):
    """The divider at the middle frequency; the three frequencies must agree within spread."""
    values = series(figures, f"{stage}_beta")
    if values.size != 3 or np.any(values <= 0) or np.any(values >= 1):
        raise BlockFigureError(f"{stage}: feedback factors {values} are not three values in (0, 1)")
    if np.ptp(values) > spread * values[1]:
        raise BlockFigureError(f"{stage}: feedback factor moves with frequency ({values}), the divider is not clean")
    return float(values[1])


def comparator_offset(after_high_v, after_low_v, span_v, resolution_v):
    """Offset and hysteresis of d[n] = sgn(v + offset + hysteresis d[n-1] / 2).

    After a high decision the input flips at -offset - hysteresis/2, after a low one at
    -offset + hysteresis/2."""
    for name, value in (("after high", after_high_v), ("after low", after_low_v)):
        if not math.isfinite(value) or abs(value) > span_v - 2 * resolution_v:
            raise BlockFigureError(f"comparator threshold {name} ({value} V) is at the edge of the search span")
    return -(after_high_v + after_low_v) / 2, after_low_v - after_high_v


def lag_fit(levels_v, lags_s, vcm_v=VCM_V, span_v=None):
    """Each gate's lag at VCM and a common first- and second-order change with the side's level.

    lags_s maps a gate to its lags at levels_v. The fit goes through every gate's value at VCM
    and fits slope and curvature to all gates by least squares, over the levels within span_v of
    VCM if span_v is given."""
    levels_v = np.asarray(levels_v, dtype=float)
    at_vcm = np.flatnonzero(np.abs(levels_v - vcm_v) < 1e-6)
    used = np.ones(levels_v.shape, dtype=bool) if span_v is None else np.abs(levels_v - vcm_v) <= span_v + 1e-9
    if at_vcm.size != 1 or np.unique(levels_v[used]).size < 3:
        raise BlockFigureError("sampler: the levels must hold VCM once and at least three distinct values")
    offsets = levels_v[used] - vcm_v
    rows, targets, centre = [], [], {}
    for gate, lags in lags_s.items():
        lags = np.asarray(lags, dtype=float)
        if lags.shape != levels_v.shape or not np.all(np.isfinite(lags)) or np.any(lags <= 0):
            raise BlockFigureError(f"sampler: lags of {gate} are not one positive value per level")
        centre[gate] = float(lags[at_vcm[0]])
        rows.append(np.column_stack([offsets, offsets ** 2]))
        targets.append(lags[used] - centre[gate])
    if not rows:
        raise BlockFigureError("sampler: no gate to fit")
    matrix, target = np.vstack(rows), np.concatenate(targets)
    (slope, curve), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ [slope, curve] - target) ** 2)))
    return centre, float(slope), float(curve), residual


def switched_capacitor_noise_v(kelvin, input_f, feedback_f):
    """Differential rms output noise per integration from kT/C of the switched capacitors.

    Per side the integrating capacitor collects the input capacitor's sampling and dump noise
    (kT Ci each) and two kT Cf of its own: the charge the last dump left on the capacitor that
    is dumped into this side, and the reset of the integrating capacitor before its turn. That is
    (2 + 2 Cf/Ci) kT/Ci per side referred to the input, 20 kT/Ci differential for Cf = 4 Ci."""
    if kelvin <= 0 or input_f <= 0 or feedback_f <= 0:
        raise BlockFigureError("noise: temperature and capacitors must be positive")
    side = 2 * BOLTZMANN * kelvin * input_f / feedback_f ** 2 + 2 * BOLTZMANN * kelvin / feedback_f
    return math.sqrt(2 * side)


# blocks

def divider(workdir, header, netlist):
    """Figures of feedback_factor.sp, which ota() and noise() both read."""
    return spice.run("feedback_factor.sp", "feedback_factor", pathlib.Path(workdir), header, netlist)


def ota(workdir, header, netlist, divider_figures=None):
    """OTA gain curve and swing, and each resonator's feedback factor while integrating.

    The curve comes from the OTA schematic (ota_curve.sp) and serves both resonators, although
    res1's OTA is the extracted one inside res1. The gain at the edge and the clipping level are
    the lower of the two sides. The feedback factor is the capacitive divider Cf / (Cf + Cdump +
    Ci + Cpar) from the outputs to the virtual grounds, read on the extracted res1 and on res2 in
    the integration phase (feedback_factor.sp). Cpar, everything on the virtual ground besides the
    three MIM capacitors, is reported as well."""
    workdir = pathlib.Path(workdir)
    sweep = spice.run("ota_curve.sp", "ota_curve", workdir, header, netlist)
    curve = gain_curve(series(sweep, "ota_vod"), series(sweep, "ota_gain_db"))
    if divider_figures is None:
        divider_figures = divider(workdir, header, netlist)
    mim = figure(divider_figures, "mim_ca_ff_per_um2"), figure(divider_figures, "mim_dw_um")
    text = read_netlist(netlist)
    values = {"ota_a_edge_pos_db": curve["a_edge_pos_db"], "ota_a_edge_neg_db": curve["a_edge_neg_db"],
              "ota_clip_pos_v": curve["clip_pos_v"], "ota_clip_neg_v": curve["clip_neg_v"]}
    for stage, resonator in (("r1", "res1"), ("r2", "res2")):
        inputs, rotating = network_capacitors(text, resonator, *mim)
        beta = feedback_factor(divider_figures, stage)
        values.update({f"{stage}_a0_db": curve["a0_db"], f"{stage}_a_edge_db": curve["a_edge_db"],
                       f"{stage}_edge_v": EDGE_V, f"{stage}_clip_v": curve["clip_v"], f"{stage}_beta": beta})
        # the dumped capacitor equals the integrating one; path A's input capacitor is on the node
        values[f"{stage}_vg_parasitic_pf"] = (rotating / beta - 2 * rotating - inputs["ap"]) * 1e12
    return values


def comparator(workdir, header, netlist):
    """Comparator offset and hysteresis from the thresholds after a high and after a low decision.

    comp_offset.sp bisects both thresholds in 14 runs of four strobes at 20 MHz, to a step of about
    6 uV. Against a run with 20 ps time steps the thresholds agreed within two steps, so a
    hysteresis below about 12 uV is not resolved."""
    workdir = pathlib.Path(workdir)
    figures = spice.run("comp_offset.sp", "comp_offset", workdir, header, netlist)
    for name in ("comp_preset_errors", "comp_unresolved"):
        if figure(figures, name) != 0:
            raise BlockFigureError(f"comparator: {name} = {figure(figures, name):g}")
    after_high = figure(figures, "comp_threshold_after_high_v")
    after_low = figure(figures, "comp_threshold_after_low_v")
    resolution = figure(figures, "comp_resolution_v")
    offset, hysteresis = comparator_offset(after_high, after_low, figure(figures, "comp_search_span_v"), resolution)
    return {"comp_offset_v": offset, "comp_hyst_v": hysteresis, "comp_threshold_after_high_v": after_high,
            "comp_threshold_after_low_v": after_low, "comp_resolution_v": resolution}


def sampler(workdir, header, netlist):
    """Tracking lag R Ci1 of each path's input gates and its change with the side's level.

    R is each input gate's resistance on the extracted res1 from 0.5 to 1.3 V (sampler_lag.sp),
    Ci1 the gate's own input capacitor from the netlist. A path's lag at VCM is the mean of its P
    and N gates. The model takes slope and curvature fitted over VCM +-0.2 V, the swing of the
    -12 dBFS tone pair, because at slow the lag peaks sharply near VCM and a quadratic over the
    whole sweep misses that peak (23 ps rms); the whole-sweep fit is reported beside it. The top-plate switches and the
    common switch add a lag that is the same for both paths and does not move with the signal, so
    it is left out."""
    workdir = pathlib.Path(workdir)
    figures = spice.run("sampler_lag.sp", "sampler_lag", workdir, header, netlist)
    inputs, _ = network_capacitors(read_netlist(netlist), "res1",
                                   figure(figures, "mim_ca_ff_per_um2"), figure(figures, "mim_dw_um"))
    levels = series(figures, "sampler_level")
    resistance = {gate: series(figures, f"ron_{gate}") for gate in GATES}
    lags = {gate: resistance[gate] * inputs[gate] for gate in GATES}
    centre, slope, curve, residual = lag_fit(levels, lags)
    _, slope_inner, curve_inner, residual_inner = lag_fit(levels, lags, span_v=0.2)
    at_vcm = int(np.argmin(np.abs(levels - VCM_V)))
    return {"lag_a_s": (centre["ap"] + centre["an"]) / 2, "lag_b_s": (centre["bp"] + centre["bn"]) / 2,
            "lag_slope_s_per_v": slope_inner, "lag_curve_s_per_v2": curve_inner,
            "lag_fit_rms_s": residual_inner,
            "lag_slope_sweep_s_per_v": slope, "lag_curve_sweep_s_per_v2": curve,
            "lag_fit_sweep_rms_s": residual,
            "ron_in_vcm_ohm": float(np.mean([resistance[gate][at_vcm] for gate in GATES])),
            "ron_in_max_ohm": float(max(np.max(values) for values in resistance.values()))}


NOISE_PERIODS = 22
NOISE_STEP_S = 0.4e-9
NOISE_COLUMNS = ("time", "quiet", "noisy", "p1", "win")


def noise_sigma_v(density_v, beta, step_s=NOISE_STEP_S):
    """Per-side rms of a source held for step_s whose white density matches the OTA's input noise.

    density_v is the closed-loop differential output density in V/sqrt(Hz); times beta it is the
    differential input noise, half of whose power goes to each side."""
    if not (density_v > 0 and 0 < beta < 1 and step_s > 0):
        raise BlockFigureError("noise: density, feedback factor and step must be positive")
    return math.sqrt((density_v * beta) ** 2 / 2 / (2 * step_s))


def stored_noise_v(wave, periods=NOISE_PERIODS):
    """rms of the noise that each integration leaves in the state, from the two copies' outputs.

    The states are read at each fall of p1, and since the dump takes the state of two periods
    before with the opposite sign, each integration's share is diff[n] + diff[n-2]. The first
    four periods, from reset, are left out."""
    time = wave["time"]
    falls = resonator_fit.crossings(time, wave["p1"], False)
    falls = falls[falls > time[0] + 1e-9]
    if len(falls) < periods - 1:
        raise BlockFigureError(f"noise transient: {len(falls)} falls of p1, expected {periods - 1} or more")
    if np.max(np.interp(falls, time, wave["win"])) > 0.01 or np.max(wave["win"]) < 0.99:
        raise BlockFigureError("noise transient: the noise window is open where the states are read")
    diff = np.interp(falls, time, wave["noisy"]) - np.interp(falls, time, wave["quiet"])
    share = diff[6:] + diff[4:-2]
    if not np.all(np.isfinite(share)) or not np.any(share):
        raise BlockFigureError("noise transient: the noisy copy equals the quiet one")
    return float(np.sqrt(np.mean(share ** 2)))


def noise(workdir, header, netlist, divider_figures=None):
    """Estimated rms differential noise that each integration leaves in each resonator's state.

    This is an estimate. It adds the kT/C of the sampled, dumped and reset capacitors
    (switched_capacitor_noise_v) at the corner's temperature to the OTA's noise that stays in the
    state. For the first resonator that comes from a transient with seeded sources at the OTA's
    inputs against a quiet twin (noise_tran.sp), sized from the white output density of a .noise
    run of the OTA in one side's integrating network (noise.sp, at 20 MHz). The second resonator's
    OTA noise, integrated over 1 MHz to 10 GHz in the same .noise run, is scaled by the share that
    stays in the first one."""
    workdir = pathlib.Path(workdir)
    if divider_figures is None:
        divider_figures = divider(workdir, header, netlist)
    mim = figure(divider_figures, "mim_ca_ff_per_um2"), figure(divider_figures, "mim_dw_um")
    text = read_netlist(netlist)
    loads = output_loads(text, *mim)
    networks, params, betas = {}, {}, {}
    for stage, resonator, load in (("r1", "res1", loads[0]), ("r2", "res2", loads[1])):
        inputs, rotating = network_capacitors(text, resonator, *mim)
        beta = feedback_factor(divider_figures, stage)
        betas[stage] = beta
        networks[stage] = (float(np.mean(list(inputs.values()))), rotating)
        params.update({f"{stage}_cf": f"{rotating:.6e}", f"{stage}_cin": f"{rotating * (1 / beta - 1):.6e}",
                       f"{stage}_cl": f"{load:.6e}"})
    figures = spice.run("noise.sp", "noise", workdir, header, netlist, params)
    kelvin = figure(figures, "temp_c") + 273.15

    sigma = noise_sigma_v(figure(figures, "r1_onoise_density"), betas["r1"])
    wave = workdir / "noise_wave.txt"
    wave.unlink(missing_ok=True)
    spice.run("noise_tran.sp", "noise_tran", workdir, header, netlist,
              {"noise_sigma_v": f"{sigma:.6e}", "noise_step_s": f"{NOISE_STEP_S:.6e}",
               "tend": f"{55.4e-9 + NOISE_PERIODS * 50e-9 + 35e-9:.6e}"})
    if not wave.is_file():
        raise BlockFigureError(f"{wave}: the noise transient wrote no waveform")
    try:
        stays = stored_noise_v(resonator_fit.read_wave(wave, NOISE_COLUMNS, repeated_times=True))
    except resonator_fit.FitError as error:
        raise BlockFigureError(str(error)) from error
    share = stays / figure(figures, "r1_ota_noise_v")

    values = {"ota_stored_share": share, "r1_noise_source_sigma_v": sigma}
    for stage, (input_f, feedback_f) in networks.items():
        switched = switched_capacitor_noise_v(kelvin, input_f, feedback_f)
        closed_loop = figure(figures, f"{stage}_ota_noise_v")
        amplifier = stays if stage == "r1" else closed_loop * share
        values.update({f"{stage}_noise_v": math.hypot(switched, amplifier), f"{stage}_ktc_noise_v": switched,
                       f"{stage}_ota_noise_v": amplifier, f"{stage}_ota_closed_loop_noise_v": closed_loop,
                       f"{stage}_closed_loop_bw_hz": figure(figures, f"{stage}_closed_loop_bw_hz")})
    return values
