import os
import re
import subprocess

from .failure import fail

TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")


# KLU keeps the pivots of its first factorization; pivrel 1 makes them full partial pivots, which gave the
# loop deck Sparse's iterations and figures for about a quarter less CPU. KLU breaks .noise, so noise decks keep Sparse.
FAST_SOLVER = ".options klu pivrel=1"


def with_fast_solver(text):
    """A transient deck with the KLU option line after its title."""
    title, newline, rest = text.partition("\n")
    analyses = [line.strip().lower() for line in rest.splitlines()]
    if not newline or not title.strip() or any(line.startswith((".noise", "noise ")) for line in analyses):
        fail("with_fast_solver needs a titled deck with no .noise analysis")
    return f"{title}\n{FAST_SOLVER}\n{rest}"


def run_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice failed on {name}.sp (exit {result.returncode}), see {name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        fail(f"{name}.sp: {errors[0].strip()}")
    return log


def deck_header(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def analysis_temperatures(log):
    """Temperature of every analysis in an ngspice log, in order."""
    return [float(match.group(1)) for match in map(TEMPERATURE.match, log.splitlines()) if match]
