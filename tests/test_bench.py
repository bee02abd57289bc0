import pytest

from model import bench, params


def measured_everything():
    return {name: value for name, value in params.IDEAL.items() if name != "seed"}


def test_every_measured_parameter_is_used():
    measured = dict(measured_everything(), r1_carry=-0.015, r1_ota_closed_loop_noise_v=3e-4)
    values, extras = bench.model_values(measured, 7)
    assert values["r1_carry"] == -0.015
    assert values["seed"] == 7.0
    assert set(values) == set(params.IDEAL)
    assert extras == {"r1_ota_closed_loop_noise_v": 3e-4}


@pytest.mark.parametrize("name", ["r1_carry", "r2_settle", "lag_curve_s_per_v2"])
def test_unmeasured_parameter_fails_by_name(name):
    measured = measured_everything()
    del measured[name]
    with pytest.raises(bench.BenchError, match=name):
        bench.model_values(measured, 1)
