"""Runs a block deck of the model bench in ngspice, on the cells and corner that signoff gives.

A deck body in benches/model/ holds no models and no cells. It is written into the run folder
behind the corner's header, the configured netlist and res2 (which no configuration lists,
because its cells are listed), then run in batch mode.
"""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SpiceError(RuntimeError):
    pass


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_files():
    """Header and netlist that signoff put in the environment; missing ones raise."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set: run under signoff, or set it by hand") from error
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")
    workdir.mkdir(parents=True, exist_ok=True)
    return header, netlist, workdir


def run(body, name, workdir, header, netlist, params=None, timeout_s=1800):
    """Writes NAME.sp in workdir and runs it; returns the figures printed as `name = value`.

    params become .param lines after the header. ngspice errors, a time-out or a figure that is
    not a finite number raise SpiceError."""
    body_path = ROOT / "benches" / "model" / body
    text = body_path.read_text()
    title, _, rest = text.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'res2.spice'}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + rest.replace("$ROOT", str(ROOT)))
    log = workdir / f"{name}.log"
    before = children_cpu_s()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True, timeout=timeout_s
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck}: no result within {timeout_s} s") from error
    log.write_text(result.stdout + result.stderr)
    print(f"{name}.sp: {children_cpu_s() - before:.1f} CPU s")
    # ngspice reports a failed gmin step and then goes on to source stepping; only a failure
    # that ends the analysis counts.
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|failed|singular|timestep too small", line, re.IGNORECASE)
              and "no error" not in line.lower() and "gmin stepping failed" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}; {errors[:3]} (log {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if value != value or abs(value) == float("inf"):
                raise SpiceError(f"{deck}: {match.group(1)} is {match.group(2)} (log {log})")
            figures[match.group(1)] = value
    return figures
