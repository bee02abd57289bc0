import math
import pathlib

import numpy as np
import pytest

from model import block_figures
from model.block_figures import BlockFigureError

KT_300 = block_figures.BOLTZMANN * 300.0

# MIM units of 9.85 um with the nominal kit constants (2 fF/um2, 0.15 um) are exactly 200 fF
MIM_CA, MIM_DW, UNIT_UM, UNIT_F = 2.0, 0.15, 9.85, 200e-15


def mim(name, first, second, size=UNIT_UM):
    return f"X{name} {first} {second} sky130_fd_pr__cap_mim_m3_1 l={size} w={size}"


def netlist_text():
    """Flat extracted res1 and a schematic p2p2, trimmed to their capacitors."""
    lines = ["* res1 extracted", ".subckt res1 VDDA VSSA VINP VINN VOUTP VOUTN", "+ VREFP VREFN VCM"]
    count = 0
    for gate in block_figures.GATES:
        for _ in range(2):
            count += 1
            lines.append(mim(count, f"xnet_{gate}_t", f"xnet_{gate}_b"))
    for k in range(3):
        for side in "pn":
            for _ in range(8):
                count += 1
                lines.append(mim(count, f"xnet_k{k}{side}_g", f"xnet_k{k}{side}_o"))
    lines += [
        "Cw1 xnet_ap_t xnet_ap_b 10f",
        "Cw2 VOUTP VSSA 0.05p $ wiring",
        "Cw3 VOUTP",
        "+ vgp 5e-14",
        mim("ota", "VOUTP", "VSSA", 14),
        ".ends res1",
        ".subckt p2p2 VDDA VSSA VINP VINN VGP VGN VOUTP VOUTN",
    ]
    for gate in block_figures.GATES:
        lines += [mim(f"{gate}r", f"{gate}_t", f"{gate}_b", 4.85), mim(f"{gate}c", f"{gate}_t", f"{gate}_c", 4.85)]
    for k in range(3):
        for side in "pn":
            lines += [mim(f"k{k}{side}{unit}", f"k{k}{side}_g", f"k{k}{side}_o", 4.85) for unit in range(4)]
    lines += ["Cw_voutp VOUTP VSSA 20f", ".ends p2p2"]
    return "\n".join(lines) + "\n"


def fake_run(answers, calls):
    def run(body, name, workdir, header, netlist, params=None):
        calls.append((body, params))
        if body not in answers:
            raise AssertionError(f"unexpected deck {body}")
        return dict(answers[body])
    return run


# netlist reading

def test_spice_numbers():
    assert block_figures.spice_number("10f") == pytest.approx(1e-14)
    assert block_figures.spice_number("0.4p") == pytest.approx(4e-13)
    assert block_figures.spice_number("2.6987e-16") == pytest.approx(2.6987e-16)
    assert block_figures.spice_number("1meg") == pytest.approx(1e6)
    assert block_figures.spice_number("3m") == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["{cf}", "abc", "", "1.2.3p"])
def test_garbled_number_fails(text):
    with pytest.raises(BlockFigureError):
        block_figures.spice_number(text)


def test_network_capacitors_known_answer():
    inputs, rotating = block_figures.network_capacitors(netlist_text(), "res1", MIM_CA, MIM_DW)
    # two units each, and 10 fF of wiring between path A's P plates
    assert inputs["ap"] == pytest.approx(2 * UNIT_F + 10e-15)
    assert inputs["an"] == inputs["bp"] == inputs["bn"] == pytest.approx(2 * UNIT_F)
    assert rotating == pytest.approx(8 * UNIT_F)
    inputs, rotating = block_figures.network_capacitors(netlist_text(), "res2", MIM_CA, MIM_DW)
    # both halves of each input capacitor, 50 fF units of 4.85 um
    assert inputs["ap"] == pytest.approx(100e-15)
    assert rotating == pytest.approx(200e-15)


def test_schematic_res1_reads_p2p1():
    text = netlist_text().replace("xnet_", "").replace("subckt res1", "subckt p2p1").replace("ends res1", "ends p2p1")
    text += ".subckt res1 VDDA VSSA\nXnet VDDA VSSA p2p1\n.ends res1\n"
    inputs, rotating = block_figures.network_capacitors(text, "res1", MIM_CA, MIM_DW)
    assert inputs["an"] == pytest.approx(2 * UNIT_F)
    assert rotating == pytest.approx(8 * UNIT_F)


def paged_p2p1(unit_um=UNIT_UM):
    """A schematic p2p1 written as path and feedback subcircuits, as cells/p2p1.spice is."""
    lines = [".subckt path top bottom VSSA", mim("i0", "top", "bottom", unit_um), mim("i1", "top", "bottom", unit_um),
             "Cw bottom VSSA 10f", ".ends path",
             ".subckt feedback gp op gn on", *(mim(f"p{unit}", "gp", "op", unit_um) for unit in range(8)),
             *(mim(f"n{unit}", "gn", "on", unit_um) for unit in range(8)), "Cjoin op inner 1f", ".ends feedback",
             ".subckt p2p1 VDDA VSSA VOUTP"]
    lines += [f"X{gate} {gate}_t {gate}_b VSSA path" for gate in block_figures.GATES]
    lines += [f"Xk{k} k{k}p_g k{k}p_o k{k}n_g k{k}n_o feedback" for k in range(3)]
    lines += [".ends p2p1", ".subckt res1 VDDA VSSA", "Xnet VDDA VSSA vout p2p1", ".ends res1"]
    return "\n".join(lines) + "\n"


def test_paged_p2p1_reads_as_flat():
    inputs, rotating = block_figures.network_capacitors(paged_p2p1(), "res1", MIM_CA, MIM_DW)
    assert inputs == pytest.approx({gate: 2 * UNIT_F for gate in block_figures.GATES})
    assert rotating == pytest.approx(8 * UNIT_F)
    caps = block_figures.flat_capacitors(paged_p2p1(), "p2p1")
    # ports take the net they join, inner nets the instance's name
    assert ("ap_b", "vssa", pytest.approx(10e-15)) in caps
    assert ("k1p_o", "xk1.inner", pytest.approx(1e-15)) in caps


def test_paged_p2p1_with_a_wrong_instance_fails():
    text = paged_p2p1().replace("Xk2 k2p_g k2p_o k2n_g k2n_o feedback", "Xk2 k2p_g k2p_o k2n_g feedback")
    with pytest.raises(BlockFigureError, match="3 nodes for the 4 ports"):
        block_figures.network_capacitors(text, "res1", MIM_CA, MIM_DW)


def test_output_loads_leave_the_ota_out():
    first, second = block_figures.output_loads(netlist_text(), MIM_CA, MIM_DW)
    # plain wiring only on res1 (the 14 um MIM is the OTA's)
    assert first == pytest.approx(100e-15)
    # cells/res2.spice: 15.66 um MIM and 15 fF, p2p2: 20 fF
    assert second == pytest.approx(2e-15 * (15.66 + 0.15) ** 2 + 15e-15 + 20e-15)


@pytest.mark.parametrize("damage, match", [
    (lambda text: text.replace(".subckt p2p2", ".subckt p2p3"), "no complete subcircuit p2p2"),
    (lambda text: text.replace(".ends res1", ""), "no complete subcircuit"),
    (lambda text: text.replace("Cw1 xnet_ap_t xnet_ap_b 10f", "Cw1 xnet_ap_t xnet_ap_b"), "without a value"),
    (lambda text: text.replace("Cw1 xnet_ap_t xnet_ap_b 10f", "Cw1 xnet_ap_t xnet_ap_b {cw}"), "not a number"),
    (lambda text: text.replace("l=9.85 w=9.85", "w=9.85", 1), "without w and l"),
    (lambda text: text.replace("xnet_k1p_o", "xnet_k1p_x"), "not found"),
    (lambda text: "+ VDDA\n" + text, "continuation"),
])
def test_damaged_netlist_fails(damage, match):
    text = damage(netlist_text())
    with pytest.raises(BlockFigureError, match=match):
        block_figures.network_capacitors(text, "res1", MIM_CA, MIM_DW)
        block_figures.network_capacitors(text, "res2", MIM_CA, MIM_DW)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockFigureError, match="cannot read"):
        block_figures.read_netlist(tmp_path / "nothing.spice")


# deck figures

def test_series_in_index_order():
    figures = {"x_2": 3.0, "x_0": 1.0, "x_1": 2.0, "xy_0": 9.0}
    assert list(block_figures.series(figures, "x")) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("figures", [{}, {"x_0": 1.0, "x_2": 3.0}, {"x_1": 1.0}, {"x_0": float("nan")}])
def test_broken_series_fails(figures):
    with pytest.raises(BlockFigureError):
        block_figures.series(figures, "x")


# OTA gain curve

def parabola(vod, centre=60.0, reach_pos=1.2, reach_neg=1.2):
    reach = np.where(vod >= 0, reach_pos, reach_neg)
    return centre - 20 * (vod / reach) ** 2


def test_gain_curve_known_answer():
    vod = np.round(np.arange(-1.6, 1.6001, 0.05), 6)
    curve = block_figures.gain_curve(vod, parabola(vod))
    assert curve["a0_db"] == pytest.approx(60.0)
    assert curve["a_edge_db"] == pytest.approx(55.0, abs=0.01)
    assert curve["clip_v"] == pytest.approx(1.2, abs=1e-6)


def test_gain_curve_takes_the_weaker_side():
    vod = np.round(np.arange(-1.6, 1.6001, 0.05), 6)
    curve = block_figures.gain_curve(vod, parabola(vod, reach_neg=0.9))
    assert curve["clip_v"] == pytest.approx(0.9, abs=0.005)
    assert curve["clip_pos_v"] == pytest.approx(1.2, abs=1e-6)
    assert curve["a_edge_db"] == pytest.approx(60 - 20 * (0.6 / 0.9) ** 2, abs=0.05)
    assert curve["a_edge_pos_db"] == pytest.approx(55.0, abs=0.01)


def test_gain_curve_stops_at_the_first_drop():
    vod = np.round(np.arange(-1.6, 1.6001, 0.05), 6)
    gain = parabola(vod)
    gain[np.abs(vod) > 1.4] = 45.0  # a saturated stage whose gain comes back up
    assert block_figures.gain_curve(vod, gain)["clip_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("vod, gain", [
    (np.linspace(-1.6, 1.6, 65), np.full(65, 60.0)),                       # never drops 20 dB
    (np.linspace(-1.6, 1.6, 65)[::-1], parabola(np.linspace(-1.6, 1.6, 65))),  # output falls
    (np.linspace(-0.5, 0.5, 21), parabola(np.linspace(-0.5, 0.5, 21), reach_pos=0.2, reach_neg=0.2)),  # short of the edge
    (np.linspace(-1.6, 1.6, 65), parabola(np.linspace(-1.6, 1.6, 64))),    # lengths differ
    (np.linspace(-1.6, 1.6, 65), np.where(np.arange(65) == 30, np.nan, 60.0)),
])
def test_bad_gain_curve_fails(vod, gain):
    with pytest.raises(BlockFigureError):
        block_figures.gain_curve(vod, gain)


def test_feedback_factor_checks_frequencies():
    assert block_figures.feedback_factor({"r1_beta_0": 0.3237, "r1_beta_1": 0.3236, "r1_beta_2": 0.3236}, "r1") == 0.3236
    with pytest.raises(BlockFigureError, match="moves with frequency"):
        block_figures.feedback_factor({"r1_beta_0": 0.30, "r1_beta_1": 0.32, "r1_beta_2": 0.33}, "r1")
    with pytest.raises(BlockFigureError):
        block_figures.feedback_factor({"r1_beta_0": 1.2, "r1_beta_1": 1.2, "r1_beta_2": 1.2}, "r1")
    with pytest.raises(BlockFigureError):
        block_figures.feedback_factor({"r1_beta_0": 0.3, "r1_beta_1": 0.3}, "r1")


def test_ota_block(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    vod = np.round(np.arange(-1.6, 1.6001, 0.05), 6)
    curve = {f"ota_vod_{k}": v for k, v in enumerate(vod)}
    curve.update({f"ota_gain_db_{k}": g for k, g in enumerate(parabola(vod))})
    divider = {"mim_ca_ff_per_um2": MIM_CA, "mim_dw_um": MIM_DW}
    divider.update({f"r1_beta_{k}": 0.4 for k in range(3)})
    divider.update({f"r2_beta_{k}": 0.25 for k in range(3)})
    calls = []
    monkeypatch.setattr(block_figures.spice, "run",
                        fake_run({"ota_curve.sp": curve, "feedback_factor.sp": divider}, calls))
    values = block_figures.ota(tmp_path, tmp_path / "header.spice", netlist)
    assert [call[0] for call in calls] == ["ota_curve.sp", "feedback_factor.sp"]
    assert values["r1_a0_db"] == values["r2_a0_db"] == pytest.approx(60.0)
    assert values["r1_clip_v"] == pytest.approx(1.2, abs=1e-6)
    assert values["r1_edge_v"] == 0.6
    assert values["r1_beta"] == 0.4 and values["r2_beta"] == 0.25
    # 1.6 pF / 0.4 = 4 pF on the node: 1.6 + 1.6 + 0.41 of MIM and wiring, 0.39 pF besides
    assert values["r1_vg_parasitic_pf"] == pytest.approx(0.39)
    # 0.2 pF / 0.25 = 0.8 pF: 0.2 + 0.2 + 0.1, 0.3 pF besides
    assert values["r2_vg_parasitic_pf"] == pytest.approx(0.3)


def test_ota_block_without_gain_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"ota_curve.sp": {"ota_vod_0": 0.0}}, []))
    with pytest.raises(BlockFigureError, match="ota_gain_db"):
        block_figures.ota(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# comparator

def bisect_threshold(offset, hysteresis, previous, span=0.05, steps=20):
    """The deck's search on the model comparator d = sgn(v + offset + hysteresis d[n-1] / 2)."""
    low, high = -span, span
    for _ in range(steps):
        level = (low + high) / 2
        if level + offset + hysteresis * previous / 2 > 0:
            high = level
        else:
            low = level
    return (low + high) / 2


@pytest.mark.parametrize("offset, hysteresis", [(5e-3, 2e-3), (-3e-3, 0.5e-3), (0.0, 0.0), (1e-3, -0.4e-3)])
def test_comparator_offset_known_answer(offset, hysteresis):
    after_high = bisect_threshold(offset, hysteresis, +1)
    after_low = bisect_threshold(offset, hysteresis, -1)
    found = block_figures.comparator_offset(after_high, after_low, 0.05, 0.1e-6)
    assert found == pytest.approx((offset, hysteresis), abs=1e-6)


def test_comparator_threshold_at_the_span_edge_fails():
    with pytest.raises(BlockFigureError, match="edge of the search span"):
        block_figures.comparator_offset(-0.04999, -0.0499, 0.05, 6e-6)


def comparator_figures(**changes):
    figures = {"comp_threshold_after_high_v": -6e-3, "comp_threshold_after_low_v": -4e-3,
               "comp_search_span_v": 0.05, "comp_resolution_v": 6.1e-6,
               "comp_preset_errors": 0.0, "comp_unresolved": 0.0}
    figures.update(changes)
    return figures


def test_comparator_block(monkeypatch, tmp_path):
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"comp_offset.sp": comparator_figures()}, []))
    values = block_figures.comparator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert values["comp_offset_v"] == pytest.approx(5e-3)
    assert values["comp_hyst_v"] == pytest.approx(2e-3)


@pytest.mark.parametrize("changes", [{"comp_unresolved": 1.0}, {"comp_preset_errors": 2.0},
                                     {"comp_threshold_after_low_v": float("nan")}])
def test_comparator_block_with_bad_run_fails(monkeypatch, tmp_path, changes):
    figures = comparator_figures(**changes)
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"comp_offset.sp": figures}, []))
    with pytest.raises(BlockFigureError):
        block_figures.comparator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_comparator_block_missing_figure_fails(monkeypatch, tmp_path):
    figures = comparator_figures()
    del figures["comp_unresolved"]
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"comp_offset.sp": figures}, []))
    with pytest.raises(BlockFigureError, match="comp_unresolved"):
        block_figures.comparator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


# sampler lag

LEVELS = np.round(np.arange(0.5, 1.3001, 0.05), 6)


def quadratic_lags(slope=20e-12, curve=-50e-12, centres=(30e-12, 31e-12, 35e-12, 36e-12)):
    offsets = LEVELS - 0.9
    return {gate: centre + slope * offsets + curve * offsets ** 2
            for gate, centre in zip(block_figures.GATES, centres)}


def test_lag_fit_known_answer():
    centre, slope, curve, residual = block_figures.lag_fit(LEVELS, quadratic_lags())
    assert centre == pytest.approx({"ap": 30e-12, "an": 31e-12, "bp": 35e-12, "bn": 36e-12})
    assert slope == pytest.approx(20e-12, rel=1e-6)
    assert curve == pytest.approx(-50e-12, rel=1e-6)
    assert residual < 1e-18


def test_lag_fit_signs():
    _, slope, curve, _ = block_figures.lag_fit(LEVELS, quadratic_lags(slope=-20e-12, curve=50e-12))
    assert slope == pytest.approx(-20e-12, rel=1e-6)
    assert curve == pytest.approx(50e-12, rel=1e-6)


def test_lag_fit_inner_span():
    lags = quadratic_lags(slope=0.0, curve=0.0)
    offsets = LEVELS - 0.9
    lags = {gate: values + np.where(np.abs(offsets) > 0.21, 5e-12, 0.0) for gate, values in lags.items()}
    _, slope, curve, residual = block_figures.lag_fit(LEVELS, lags, span_v=0.2)
    assert abs(slope) < 1e-20 and abs(curve) < 1e-20 and residual < 1e-20


@pytest.mark.parametrize("levels, lags", [
    (LEVELS + 0.01, quadratic_lags()),                                    # VCM missing
    (LEVELS, {"ap": -quadratic_lags()["ap"]}),                            # negative lag
    (LEVELS, {"ap": quadratic_lags()["ap"][:-1]}),                         # one level short
    (LEVELS, {}),
])
def test_bad_lag_fit_fails(levels, lags):
    with pytest.raises(BlockFigureError):
        block_figures.lag_fit(levels, lags)


def test_sampler_block(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    offsets = LEVELS - 0.9
    figures = {"mim_ca_ff_per_um2": MIM_CA, "mim_dw_um": MIM_DW}
    for index, level in enumerate(LEVELS):
        figures[f"sampler_level_{index}"] = level
        for gate, ohms in zip(block_figures.GATES, (100.0, 100.0, 120.0, 120.0)):
            figures[f"ron_{gate}_{index}"] = ohms * (1 + 0.5 * offsets[index] - 1.0 * offsets[index] ** 2)
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"sampler_lag.sp": figures}, []))
    values = block_figures.sampler(tmp_path, tmp_path / "header.spice", netlist)
    # 100 ohm on 0.41 pF (ap) and 0.4 pF (an); 120 ohm on 0.4 pF
    assert values["lag_a_s"] == pytest.approx(100 * (0.41e-12 + 0.4e-12) / 2)
    assert values["lag_b_s"] == pytest.approx(48e-12)
    mean_ohm_farad = (100 * 0.41e-12 + 100 * 0.4e-12 + 2 * 120 * 0.4e-12) / 4
    assert values["lag_slope_s_per_v"] == pytest.approx(0.5 * mean_ohm_farad, rel=1e-6)
    assert values["lag_curve_s_per_v2"] == pytest.approx(-1.0 * mean_ohm_farad, rel=1e-6)
    assert values["ron_in_vcm_ohm"] == pytest.approx(110.0)


def test_sampler_block_missing_gate_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    figures = {"mim_ca_ff_per_um2": MIM_CA, "mim_dw_um": MIM_DW, "sampler_level_0": 0.9,
               "ron_ap_0": 50.0, "ron_an_0": 50.0, "ron_bp_0": 50.0}
    monkeypatch.setattr(block_figures.spice, "run", fake_run({"sampler_lag.sp": figures}, []))
    with pytest.raises(BlockFigureError, match="ron_bn"):
        block_figures.sampler(tmp_path, tmp_path / "header.spice", netlist)


# noise

def test_switched_capacitor_noise_known_answer():
    noise = block_figures.switched_capacitor_noise_v(300.0, 0.5e-12, 2e-12)
    # per side 2 kT Ci / Cf^2 + 2 kT / Cf, two sides
    assert noise ** 2 == pytest.approx(2 * (2 * KT_300 * 0.5e-12 / 4e-24 + 2 * KT_300 / 2e-12))
    # referred to the input through Ci / Cf = 1/4: 20 kT/Ci differential (design review item 4)
    assert noise ** 2 * 16 == pytest.approx(20 * KT_300 / 0.5e-12)
    assert noise == pytest.approx(101.8e-6, rel=2e-3)


def test_switched_capacitor_noise_scales_with_temperature():
    cold = block_figures.switched_capacitor_noise_v(233.15, 0.5e-12, 2e-12)
    hot = block_figures.switched_capacitor_noise_v(358.15, 0.5e-12, 2e-12)
    assert (hot / cold) ** 2 == pytest.approx(358.15 / 233.15)


@pytest.mark.parametrize("kelvin, input_f, feedback_f", [(0.0, 1e-12, 1e-12), (300.0, -1e-12, 1e-12),
                                                         (300.0, 1e-12, 0.0)])
def test_switched_capacitor_noise_bad_input_fails(kelvin, input_f, feedback_f):
    with pytest.raises(BlockFigureError):
        block_figures.switched_capacitor_noise_v(kelvin, input_f, feedback_f)


def noise_answers(**changes):
    divider = {"mim_ca_ff_per_um2": MIM_CA, "mim_dw_um": MIM_DW}
    divider.update({f"r1_beta_{k}": 0.4 for k in range(3)})
    divider.update({f"r2_beta_{k}": 0.25 for k in range(3)})
    figures = {"temp_c": 26.85, "r1_ota_noise_v": 300e-6, "r2_ota_noise_v": 400e-6,
               "r1_closed_loop_bw_hz": 1e8, "r2_closed_loop_bw_hz": 9e7, "r1_onoise_density": 20e-9}
    figures.update(changes)
    return {"feedback_factor.sp": divider, "noise.sp": figures, "noise_tran.sp": {}}


def noise_wave(path, shares, window_at_read=0.0, quiet_equals_noisy=False):
    """Outputs of the two copies: the noisy one integrates shares[n] in period n, read at each p1 fall."""
    period = 50e-9
    count = len(shares)
    diff = np.zeros(count)
    for n in range(count):
        diff[n] = shares[n] - (diff[n - 2] if n >= 2 else 0.0)
    rows = []
    for n in range(count):
        begin = 5e-9 + n * period
        for offset, p1, win in ((0.0, 0.0, 0.0), (0.5e-9, 1.8, 0.0), (24.5e-9, 1.8, window_at_read),
                                (25.5e-9, 0.0, window_at_read), (26e-9, 0.0, 1.0), (49e-9, 0.0, 1.0)):
            quiet = 0.01 * np.sin(n)
            noisy = quiet if quiet_equals_noisy else quiet + diff[n]
            rows.append((begin + offset, quiet, noisy, p1, win))
    lines = ["time quiet noisy p1 win"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def noise_run(answers, calls, shares, **options):
    fake = fake_run(answers, calls)

    def run(body, name, workdir, header, netlist, params=None):
        if body == "noise_tran.sp":
            noise_wave(pathlib.Path(workdir) / "noise_wave.txt", shares, **options)
        return fake(body, name, workdir, header, netlist, params)
    return run


SHARES = 150e-6 * np.where(np.arange(30) % 3 == 0, 1.0, -1.0) * np.sqrt(np.arange(30) % 3 + 1) / np.sqrt(2)


def test_noise_source_size_known_answer():
    # 20 nV/sqrt(Hz) at the output, beta 0.4: 8 nV/sqrt(Hz) differential, 32e-18 V^2/Hz a side
    assert block_figures.noise_sigma_v(20e-9, 0.4, 0.25e-9) == pytest.approx(np.sqrt(32e-18 / 0.5e-9))
    with pytest.raises(BlockFigureError):
        block_figures.noise_sigma_v(-1e-9, 0.4)


def test_noise_block(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    calls = []
    monkeypatch.setattr(block_figures.spice, "run", noise_run(noise_answers(), calls, SHARES))
    values = block_figures.noise(tmp_path, tmp_path / "header.spice", netlist)
    params = dict(calls[1][1])
    assert calls[1][0] == "noise.sp"
    # Cf 1.6 pF; everything else on the node Cf (1/beta - 1) = 2.4 pF; wiring on VOUTP 0.1 pF
    assert float(params["r1_cf"]) == pytest.approx(1.6e-12)
    assert float(params["r1_cin"]) == pytest.approx(2.4e-12)
    assert float(params["r1_cl"]) == pytest.approx(0.1e-12)
    assert float(params["r2_cin"]) == pytest.approx(0.6e-12)
    assert calls[2][0] == "noise_tran.sp"
    assert float(calls[2][1]["noise_sigma_v"]) == pytest.approx(block_figures.noise_sigma_v(20e-9, 0.4), rel=1e-5)
    stays = np.sqrt(np.mean(SHARES[6:] ** 2))
    assert values["r1_ota_noise_v"] == pytest.approx(stays, rel=1e-6)
    assert values["ota_stored_share"] == pytest.approx(stays / 300e-6, rel=1e-6)
    assert values["r2_ota_noise_v"] == pytest.approx(400e-6 * stays / 300e-6, rel=1e-6)
    switched = block_figures.switched_capacitor_noise_v(300.0, (0.41e-12 + 3 * 0.4e-12) / 4, 1.6e-12)
    assert values["r1_ktc_noise_v"] == pytest.approx(switched)
    assert values["r1_noise_v"] == pytest.approx(math.hypot(switched, stays))


def test_noise_block_reads_a_given_divider(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    answers = noise_answers()
    divider = answers.pop("feedback_factor.sp")
    calls = []
    monkeypatch.setattr(block_figures.spice, "run", noise_run(answers, calls, SHARES))
    given = block_figures.noise(tmp_path, tmp_path / "header.spice", netlist, divider)
    assert [call[0] for call in calls] == ["noise.sp", "noise_tran.sp"]
    monkeypatch.setattr(block_figures.spice, "run", noise_run(noise_answers(), [], SHARES))
    assert given == block_figures.noise(tmp_path, tmp_path / "header.spice", netlist)


@pytest.mark.parametrize("options, message", [({"window_at_read": 1.0}, "window"),
                                              ({"quiet_equals_noisy": True}, "equals")])
def test_noise_block_with_bad_transient_fails(monkeypatch, tmp_path, options, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    monkeypatch.setattr(block_figures.spice, "run", noise_run(noise_answers(), [], SHARES, **options))
    with pytest.raises(BlockFigureError, match=message):
        block_figures.noise(tmp_path, tmp_path / "header.spice", netlist)


def test_noise_block_without_waveform_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    monkeypatch.setattr(block_figures.spice, "run", fake_run(noise_answers(), []))
    with pytest.raises(BlockFigureError, match="no waveform"):
        block_figures.noise(tmp_path, tmp_path / "header.spice", netlist)


def test_noise_block_without_temperature_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text())
    answers = noise_answers()
    del answers["noise.sp"]["temp_c"]
    monkeypatch.setattr(block_figures.spice, "run", noise_run(answers, [], SHARES))
    with pytest.raises(BlockFigureError, match="temp_c"):
        block_figures.noise(tmp_path, tmp_path / "header.spice", netlist)
