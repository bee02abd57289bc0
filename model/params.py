"""Parameters of the loop model: names, ideal values, and the text file that carries them.

The model's equations, in the sign conventions of the loop as drawn in the architecture (volts,
differential; d is +1 or -1; p is the path, a for even periods and b for odd ones):

    v1[n] = -r1_dump v1[n-2] - r1_in_p x_p[n-1] + r1_dac_p VREF d[n-2] + r1_off_p + r1_carry v1[n-1]
    v2[n] = -r2_dump v2[n-2] - r2_in_p v1[n-2]  + r2_dac_p VREF d[n-2] + r2_off_p + r2_carry v2[n-1]
    d[n]  = sgn(v2[n] + comp_offset_v + comp_hyst_v d[n-1] / 2)

with x_p the input sampled by path p's switches (lag and its signal dependence below), each
stage's output bent by its OTA's gain curve and clipped at its swing, and noise added per
integration. The ideal values give the ideal loop of model/ideal_loop.py (c2 = 1/2).
"""

import math

VREF_V = 0.8  # VREFP - VREFN on every bench, full scale of the DAC

IDEAL = {
    # first resonator
    "r1_in_a": 0.25, "r1_in_b": 0.25,        # input weight of each path
    "r1_dac_a": 0.25, "r1_dac_b": 0.25,      # DAC weight of each path
    "r1_dump": 1.0,                          # share of the held state that the dump carries
    "r1_off_a": 0.0, "r1_off_b": 0.0,        # charge error per integration, as output volts
    "r1_carry": 0.0,                         # share of the other path's state carried into each integration
    "r1_settle": 0.0,                        # share of each output step left when the next stage samples
    "r1_clip_v": 1e3,                        # differential output where the OTA clips
    "r1_beta": 0.4,                          # feedback factor while integrating
    "r1_a0_db": 300.0,                       # OTA gain at the centre of the swing
    "r1_a_edge_db": 300.0,                   # OTA gain at r1_edge_v
    "r1_edge_v": 0.6,                        # differential output where r1_a_edge_db is taken
    "r1_noise_v": 0.0,                       # rms noise per integration, output-referred
    # second resonator
    "r2_in_a": 0.5, "r2_in_b": 0.5,
    "r2_dac_a": 0.25, "r2_dac_b": 0.25,
    "r2_dump": 1.0,
    "r2_off_a": 0.0, "r2_off_b": 0.0,
    "r2_carry": 0.0,
    "r2_settle": 0.0,
    "r2_clip_v": 1e3,
    "r2_beta": 0.4,
    "r2_a0_db": 300.0,
    "r2_a_edge_db": 300.0,
    "r2_edge_v": 0.6,
    "r2_noise_v": 0.0,
    # input sampler: tracking lag of each path at VCM, and its change with the side's voltage
    "lag_a_s": 0.0, "lag_b_s": 0.0,
    "lag_slope_s_per_v": 0.0,                # first order in (v_side - VCM)
    "lag_curve_s_per_v2": 0.0,               # second order in (v_side - VCM)
    # comparator
    "comp_offset_v": 0.0,
    "comp_hyst_v": 0.0,
    # noise seed
    "seed": 1.0,
}


class ParamError(ValueError):
    pass


def write(path, values, note=""):
    """Every name of IDEAL, one `name = value` a line; a missing or unknown name raises."""
    missing = sorted(set(IDEAL) - set(values))
    unknown = sorted(set(values) - set(IDEAL))
    if missing or unknown:
        raise ParamError(f"parameters missing {missing}, unknown {unknown}")
    with open(path, "w") as out:
        out.write("# tatra loop model parameters" + (f": {note}" if note else "") + "\n")
        for name in IDEAL:
            value = float(values[name])
            if not math.isfinite(value):
                raise ParamError(f"{name} is not finite")
            out.write(f"{name} = {value:.9g}\n")


def read(path):
    """The inverse of write: every name exactly once, each a finite number."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParamError(f"{path}: cannot read ({error.strerror})") from error
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, sep, value = (part.strip() for part in text.partition("="))
        if not sep or name not in IDEAL or name in values:
            raise ParamError(f"{path}:{number}: unexpected line {line!r}")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise ParamError(f"{path}:{number}: {value!r} is not a number") from error
        if not math.isfinite(values[name]):
            raise ParamError(f"{path}:{number}: {name} is not finite")
    missing = sorted(set(IDEAL) - set(values))
    if missing:
        raise ParamError(f"{path}: missing {missing}")
    return values
