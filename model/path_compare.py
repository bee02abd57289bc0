"""Chopped path weights of model_mm against the path_weight bench, sample by sample.

python3 -m model.path_compare PATH_WEIGHT_RUNS MODEL_MM_RUNS OUT.csv
"""

import pathlib
import re
import sys

from model import params

LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class CompareError(ValueError):
    pass


def read_figures(path, names):
    """The `name = value` lines of a log; a missing name raises."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"{path}: no {', '.join(missing)}")
    return found


def ratios(weights, prefix=""):
    w = {name: weights[prefix + name] for name in ("in_a", "in_b", "dac_a", "dac_b")}
    return (100 * ((w["in_a"] / w["dac_a"]) / (w["in_b"] / w["dac_b"]) - 1),
            100 * (w["in_a"] / w["in_b"] - 1))


def samples(folder):
    """Sample number to run folder."""
    found = {}
    for path in pathlib.Path(folder).iterdir():
        match = SAMPLE.search(path.name)
        if match:
            found[int(match.group(1))] = path
    return found


def compare(weight_runs, model_runs):
    """Rows of sample, both benches' path ratio and input ratio in percent, and the image."""
    bench = samples(weight_runs)
    model = samples(model_runs)
    common = sorted(set(bench) & set(model))
    if not common:
        raise CompareError(f"no sample in both {weight_runs} and {model_runs}")
    rows = []
    for number in common:
        measured = read_figures(bench[number] / "run.log", ("in_a", "in_b", "dac_a", "dac_b"))
        chopped = params.read(model[number] / "params.txt")
        image = read_figures(model[number] / "figures.txt", ("image_dbc",))["image_dbc"]
        rows.append((number, *ratios(measured), *ratios(chopped, "r1_"), image))
    return rows


def main(weight_runs, model_runs, out):
    rows = compare(weight_runs, model_runs)
    with open(out, "w") as handle:
        handle.write("sample,path_weight_ratio_pct,path_weight_in_pct,chopped_ratio_pct,chopped_in_pct,image_dbc\n")
        for number, bench_ratio, bench_in, chop_ratio, chop_in, image in rows:
            handle.write(f"{number},{bench_ratio:.4f},{bench_in:.4f},{chop_ratio:.4f},{chop_in:.4f},{image:.2f}\n")
            print(f"sample {number:3d}: path ratio {bench_ratio:+.4f} / {chop_ratio:+.4f} %, "
                  f"input {bench_in:+.4f} / {chop_in:+.4f} %, image {image:.2f} dBc")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.splitlines()[2])
    main(*sys.argv[1:])
