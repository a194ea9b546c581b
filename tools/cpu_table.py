"""CPU time of every bench run that a sign-off run left, against the bench's time-out."""

import re
import sys
import tomllib
from pathlib import Path

LINE = re.compile(r"^cpu_s\s*=\s*(.*?)\s*$", re.M)
NUMBER = re.compile(r"^[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$")

# signoff's own time-out for a bench that sets no minutes
DEFAULT_MINUTES = 30


def timeouts(config):
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    return {bench["name"]: float(bench.get("minutes", DEFAULT_MINUTES)) for bench in settings.get("bench", [])}


def run_cpu(folder):
    """cpu_s of one run folder, from the last value its logs print; None where none prints it."""
    found = []
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            found += LINE.findall(path.read_text(errors="replace"))
    if not found:
        return None
    for text in found:
        if not NUMBER.match(text):
            raise SystemExit(f"cpu_table: unreadable cpu_s '{text}' in {folder}")
    return float(found[-1])


def collect(out):
    """{(part, bench): [(run, cpu_s or None)]} for the spec runs under one sign-off folder, faults apart."""
    table = {}
    # a deck leaves run.log, a command bench command.log
    folders = sorted({log.parent for name in ("run.log", "command.log") for log in out.rglob(name)})
    for folder in folders:
        parts = folder.relative_to(out).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        if at + 1 >= len(parts):
            continue
        part = "/".join(parts[:at]) or "main"
        bench = parts[at + 1]
        run = "/".join(parts[at + 2:])
        table.setdefault((part, bench), []).append((run, run_cpu(folder)))
    return table


def report(out, config):
    limits = timeouts(config)
    table = collect(out)
    if not table:
        raise SystemExit(f"cpu_table: no bench runs under {out}")
    total = 0.0
    lines = [f"{'part':<28} {'bench':<12} {'runs':>4} {'sum s':>8} {'worst s':>8} {'time-out s':>10} {'share':>6}"]
    for (part, bench), runs in sorted(table.items()):
        times = [cpu for _, cpu in runs if cpu is not None]
        missing = len(runs) - len(times)
        worst = max(times) if times else float("nan")
        if bench not in limits:
            raise SystemExit(f"cpu_table: bench {bench} has runs but is not in {config}")
        limit = limits[bench] * 60
        total += sum(times)
        share = worst / limit if times else float("nan")
        note = f"  ({missing} runs print no cpu_s)" if missing else ""
        flag = "  over a third of its time-out" if share > 1 / 3 else ""
        lines.append(f"{part:<28} {bench:<12} {len(runs):>4} {sum(times):>8.0f} {worst:>8.0f} {limit:>10.0f} {share:>6.2f}{note}{flag}")
    lines.append(f"sum of the runs' cpu_s: {total / 60:.1f} CPU-minutes (simulator time printed by the benches)")
    return "\n".join(lines)


def cpu_sum(out):
    return sum(cpu for runs in collect(out).values() for _, cpu in runs if cpu is not None)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        raise SystemExit("usage: cpu_table.py SIGNOFF_FOLDER CONFIG [SIGNOFF_FOLDER CONFIG ...]")
    pairs = [(Path(arguments[k]), Path(arguments[k + 1])) for k in range(0, len(arguments), 2)]
    for folder, config in pairs:
        if not folder.is_dir():
            raise SystemExit(f"cpu_table: {folder} is not a folder")
    for folder, config in pairs:
        print(f"{config}:")
        print(report(folder, config))
    if len(pairs) > 1:
        print(f"whole sign-off, every configuration: {sum(cpu_sum(folder) for folder, _ in pairs) / 60:.1f} CPU-minutes")
