import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import mim_array  # noqa: E402


def column_channels():
    """Bottom-plate nets of each column channel of the full array."""
    grid, _, bottom = mim_array.full_plan()
    channels = {}
    for row, ways in zip(grid, bottom):
        for col, (name, way) in enumerate(zip(row, ways)):
            channel = col + 1 if way == "right" else col
            channels.setdefault(channel, set()).add(mim_array.NETS[name][1])
    return channels


def test_no_column_channel_holds_both_paths():
    for nets in column_channels().values():
        assert not ({"ap_b", "an_b"} & nets and {"bp_b", "bn_b"} & nets)


def test_no_bottom_plate_track_in_the_middle_channel():
    grid, _, _ = mim_array.full_plan()
    assert len(grid[0]) // 2 not in column_channels()


def test_shield_between_the_paths():
    names = ["ap_t", "bp_t", "k0p_g", "k1p_g", "k2p_g"]
    assert mim_array.shielded(names, {"ap_t"}, {"bp_t"}) == ["ap_t", "VSSA", "bp_t", "k0p_g", "k1p_g", "k2p_g"]
    assert mim_array.shielded(["k0p_g", "k1p_g"], {"ap_t"}, {"bp_t"}) == ["k0p_g", "k1p_g"]
