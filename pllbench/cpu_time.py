"""A deck's ngspice CPU time (user plus system) as cpu_s.

ngspice's own 'rusage time' prints the wall time of the last analysis only: a deck that runs
three transients with 'reset' between them reads a third of its time, and a loaded machine reads
high. So the deck ends with

    shell python3 $ROOT/benches/cpu_time.py record ngspice_cpu.txt

which finds the ngspice process above it and writes its CPU time from /proc; the bench's post
step (benches/cpu_time.py without arguments) prints that file as cpu_s, and fails where it is missing.
"""
import os
import re

RECORD = "ngspice_cpu.txt"
LINE = re.compile(r"^cpu_s = ([0-9]+(?:\.[0-9]*)?)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
MAX_LEVELS = 8


def parse_stat(text, ticks_per_s):
    """(command name, parent pid, CPU seconds) from the text of /proc/PID/stat."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        # after the name: state, ppid, ..., utime is field 14 and stime field 15 of the whole line
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except (ValueError, IndexError):
        raise ValueError(f"garbled /proc stat line: {text[:80]!r}") from None
    return name, parent, (user + system) / ticks_per_s


def ngspice_seconds(read_stat, start, ticks_per_s):
    """CPU seconds of the nearest ngspice process at or above pid start; read_stat(pid) gives its stat text."""
    pid = start
    for _ in range(MAX_LEVELS):
        name, parent, seconds = parse_stat(read_stat(pid), ticks_per_s)
        if name.startswith("ngspice"):
            return seconds
        if parent <= 1:
            break
        pid = parent
    raise ValueError(f"no ngspice process above pid {start}; call this script from a deck's 'shell' line")


def read_record(text):
    """cpu_s from the record that the deck wrote."""
    values = [float(match.group(1)) for match in map(LINE.match, text.splitlines()) if match]
    if len(values) != 1 or len(text.strip().splitlines()) != 1:
        raise ValueError(f"expected one line 'cpu_s = N', found {text.strip()[:80]!r}")
    return values[0]


def analysis_seconds(text):
    """Wall time of the last analysis that a log reports ('rusage time'); for progress lines, not for cpu_s."""
    times = [float(match.group(1)) for match in map(ANALYSIS.match, text.splitlines()) if match]
    if not times:
        raise ValueError("no 'Total analysis time' line in the log; end the deck with 'rusage time'")
    return times[-1]


def _proc_stat(pid):
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read()


def main(argv):
    if argv[:1] == ["record"] and len(argv) == 2:
        seconds = ngspice_seconds(_proc_stat, os.getppid(), os.sysconf("SC_CLK_TCK"))
        with open(argv[1], "w") as handle:
            handle.write(f"cpu_s = {seconds:.3f}\n")
        return
    if argv:
        raise ValueError("usage: cpu_time.py [record FILE]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, RECORD)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{error}; the deck must end with 'shell python3 $ROOT/benches/cpu_time.py record {RECORD}'") from None
    print(f"cpu_s = {read_record(text):.3f}")

