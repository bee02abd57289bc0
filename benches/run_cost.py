"""Cost of a sign-off run, per bench: runs, wall minutes and the CPU minutes that benches print.

python3 benches/run_cost.py build/signoff/tatra [build/signoff/res1 ...]

A run folder is one that holds run.log.cmd or command.log.cmd, which signoff writes when the run
starts; its wall time ends with the last log written in it. CPU minutes are the last
`cpu_minutes = X` that the run printed (benches shorter than a minute print none).
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^\s*cpu_minutes\s*=\s*([0-9.eE+-]+)", re.M)
STARTS = ("run.log.cmd", "command.log.cmd")


def run_folders(root):
    for start in STARTS:
        for marker in root.rglob(start):
            yield marker.parent, marker


def bench_name(root, folder):
    parts = folder.relative_to(root).parts
    if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
        return None
    bench = parts[parts.index("spec") + 1]
    if "faults" in parts:
        return f"{bench} (fault {parts[parts.index('faults') + 1]})"
    return bench


def cost(folder, marker):
    logs = [path for path in folder.iterdir() if path.suffix == ".log"]
    if not logs:
        return None, None
    wall = (max(path.stat().st_mtime for path in logs) - marker.stat().st_mtime) / 60
    printed = [float(value) for path in logs for value in CPU.findall(path.read_text(errors="replace"))]
    return wall, (printed[-1] if printed else None)


def table(root):
    rows = defaultdict(lambda: {"runs": 0, "wall": 0.0, "cpu": 0.0, "printed": 0})
    for folder, marker in run_folders(root):
        name = bench_name(root, folder)
        if name is None:
            continue
        wall, cpu = cost(folder, marker)
        row = rows[name]
        row["runs"] += 1
        row["wall"] += wall or 0.0
        if cpu is not None:
            row["cpu"] += cpu
            row["printed"] += 1
    return rows


def main(roots):
    status = 0
    for root in map(Path, roots):
        if not root.is_dir():
            print(f"{root}: no such run folder")
            status = 1
            continue
        rows = table(root)
        if not rows:
            print(f"{root}: no bench runs found")
            status = 1
            continue
        print(f"{root}: bench, runs, wall minutes, CPU minutes printed (runs that printed them)")
        for name, row in sorted(rows.items(), key=lambda item: -item[1]["wall"]):
            cpu = f"{row['cpu']:8.1f} ({row['printed']})" if row["printed"] else "       -"
            print(f"  {name:32s} {row['runs']:4d} {row['wall']:9.1f} {cpu}")
        print(f"  {'all':32s} {sum(r['runs'] for r in rows.values()):4d} "
              f"{sum(r['wall'] for r in rows.values()):9.1f} {sum(r['cpu'] for r in rows.values()):8.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
