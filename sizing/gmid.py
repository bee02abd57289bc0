"""Reader for the gm/ID tables in build/gmid."""

import csv
import math
import os

TABLES = os.environ.get("GMID_DIR", os.path.join(os.path.dirname(__file__), "..", "build", "gmid"))
DIFFUSION = 0.29

_cache = {}


def curve(kind, length, corner="tt"):
    key = (kind, length, corner)
    if key not in _cache:
        path = os.path.join(TABLES, f"{kind}_{corner}.csv")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} is missing: run `make gmid` first")
        rows = []
        with open(path) as handle:
            for row in csv.DictReader(handle):
                if abs(float(row["l_um"]) - length) < 1e-6:
                    rows.append({name: float(value) for name, value in row.items()})
        if not rows:
            raise ValueError(f"no {kind} curve at l = {length} um in {path}")
        _cache[key] = sorted(rows, key=lambda row: row["vgs"])
    return _cache[key]


def at_gmid(kind, length, gm_id, corner="tt"):
    """Interpolated operating point where gm/ID falls through gm_id, above its weak-inversion peak."""
    rows = curve(kind, length, corner)
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    for low, high in zip(rows[peak:], rows[peak + 1:]):
        if low["gm_id"] >= gm_id >= high["gm_id"]:
            fraction = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return {name: low[name] + fraction * (high[name] - low[name]) for name in low}
    raise ValueError(f"gm/ID = {gm_id} is out of the {kind} l = {length} table")


def at_density(kind, length, id_w, corner="tt"):
    """Operating point for a current density in A/um (gives gm/ID and VGS of a sized device)."""
    rows = curve(kind, length, corner)
    for low, high in zip(rows, rows[1:]):
        if low["id_w"] <= id_w <= high["id_w"]:
            fraction = math.log(id_w / low["id_w"]) / math.log(high["id_w"] / low["id_w"])
            return {name: low[name] + fraction * (high[name] - low[name]) for name in low}
    raise ValueError(f"{id_w:.3e} A/um is out of the {kind} l = {length} table")


def width(kind, length, gm_id, current, corner="tt"):
    return current / at_gmid(kind, length, gm_id, corner)["id_w"]


def junctions(w, nf=1):
    """Drain and source areas and perimeters for a device of nf fingers."""
    finger = w / nf
    drains = max(nf // 2, 1) if nf > 1 else 1
    sources = nf + 1 - drains if nf > 1 else 1
    return {
        "ad": round(drains * finger * DIFFUSION, 3),
        "as": round(sources * finger * DIFFUSION, 3),
        "pd": round(drains * 2 * (finger + DIFFUSION), 3),
        "ps": round(sources * 2 * (finger + DIFFUSION), 3),
    }


MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}


def device_line(name, drain, gate, source, bulk, kind, w, l, nf=1, reason=""):
    j = junctions(w, nf)
    text = (f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={w:g} l={l:g} nf={nf} "
            f"ad={j['ad']:g} as={j['as']:g} pd={j['pd']:g} ps={j['ps']:g}")
    return text + (f" $ {reason}" if reason else "")
