import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from devices import Wiring, twin  # noqa: E402

PATHS = (r"^a[pn]_", r"^b[pn]_")


def test_guard_between_the_paths():
    wiring = Wiring(gdstk.Cell("test"), shielded=PATHS)
    order = sorted(["VSSA", "VINP", "bp_b", "ap_b", "k0p_o", "ap_t", "bp_t"], key=twin)
    guarded = wiring.guarded(order)
    assert guarded.count("VSSA") == 1
    assert max(guarded.index(n) for n in ("ap_b", "ap_t")) < guarded.index("VSSA")
    assert min(guarded.index(n) for n in ("bp_b", "bp_t")) > guarded.index("VSSA")


def test_no_guard_with_one_path():
    wiring = Wiring(gdstk.Cell("test"), shielded=PATHS)
    order = sorted(["VINP", "ap_b", "k0p_o"], key=twin)
    assert wiring.guarded(order) == order


def test_guard_track_in_a_channel():
    wiring = Wiring(gdstk.Cell("test"), shielded=PATHS)
    wiring.channel([("ap_b", 0.0), ("bp_b", 5.0)], 0.0, 1.0, 1)
    assert "VSSA" in wiring.tracks and len(wiring.guards) == 1
