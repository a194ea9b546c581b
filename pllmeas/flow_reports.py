"""Figures from the final reports of the stock OpenROAD flow.

Every reader raises ValueError when its report is missing or garbled, so that an unread report never counts as clean.
"""
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
VIOLATION = re.compile(r"^violation type: \S")
BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER}\s*,\s*{NUMBER}\s*\) - \(\s*{NUMBER}\s*,\s*{NUMBER}\s*\) on Layer \S+\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
POWER_SECTION = "report_power"

# the timer's worst slack where no path is constrained
UNCONSTRAINED_NS = 1e6


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def route_violations(path):
    """Violations left by the detailed router, from its report (-output_drc); an empty report is clean.

    Each violation is a 'violation type:' line followed by indented lines, one of them its bbox.
    """
    count = 0
    boxed = True
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise ValueError(f"{path}:{number}: the violation before this line has no bbox")
            count += 1
            boxed = False
        elif line[0].isspace() and count:
            if BOX.match(line):
                boxed = True
            elif line.strip().startswith("bbox"):
                raise ValueError(f"{path}:{number}: garbled bbox line")
        else:
            raise ValueError(f"{path}:{number}: not a violation entry: {line.strip()[:60]!r}")
    if not boxed:
        raise ValueError(f"{path}: the last violation has no bbox")
    return count


def drc_violations(path):
    """Markers in KLayout's report database of the flow's DRC deck."""
    try:
        root = ElementTree.fromstring(_read(path))
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a report database: {error}") from None
    if root.tag != "report-database":
        raise ValueError(f"{path}: root element is <{root.tag}>, not <report-database>")
    if root.find("categories") is None:
        raise ValueError(f"{path}: no <categories>; the DRC deck did not run")
    items = root.find("items")
    if items is None:
        raise ValueError(f"{path}: no <items> element")
    count = 0
    for item in items:
        if item.tag != "item" or item.find("category") is None:
            raise ValueError(f"{path}: garbled entry <{item.tag}> under <items>")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise ValueError(f"{path}: garbled multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def corner_slack(path, corners):
    """{corner: {"max": ns, "min": ns}} from the per-corner slack report written after the final report.

    "max" is the worst setup or recovery slack, "min" the worst hold or removal slack, both derated as the SDC sets.
    """
    found = {}
    corner = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        heading = CORNER.match(line)
        slack = SLACK.match(line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise ValueError(f"{path}:{number}: corner {corner} reported twice")
            found[corner] = {}
        elif slack and corner is not None:
            check, value = slack.group(1), float(slack.group(2))
            if check in found[corner]:
                raise ValueError(f"{path}:{number}: two {check} slacks at corner {corner}")
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise ValueError(f"{path}:{number}: no constrained {check} path at corner {corner}")
            found[corner][check] = value
        else:
            raise ValueError(f"{path}:{number}: unexpected line {line.strip()[:60]!r}")
    for name in corners:
        if name not in found:
            raise ValueError(f"{path}: corner {name} is missing")
        missing = {"max", "min"} - set(found[name])
        if missing:
            raise ValueError(f"{path}: corner {name} has no {' or '.join(sorted(missing))} slack")
    extra = set(found) - set(corners)
    if extra:
        raise ValueError(f"{path}: unexpected corners {sorted(extra)}")
    return found


def worst_slack(slacks, corner):
    """The worse of the setup and hold slacks at one corner."""
    return min(slacks[corner]["max"], slacks[corner]["min"])


def corner_power(path, corners):
    """{corner: total power in W} from the report_power section of the flow's final report (6_finish.rpt)."""
    lines = _read(path).splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip().endswith(POWER_SECTION)), None)
    if start is None:
        raise ValueError(f"{path}: no report_power section")
    found = {}
    corner = None
    for line in lines[start + 1:]:
        if line.startswith("====="):
            break
        heading = CORNER.match(line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise ValueError(f"{path}: corner {corner} reported twice")
            found[corner] = None
            continue
        if line.startswith("Total"):
            total = POWER_TOTAL.match(line)
            if not total or corner is None:
                raise ValueError(f"{path}: garbled total line {line.strip()[:60]!r}")
            if found[corner] is not None:
                raise ValueError(f"{path}: two totals at corner {corner}")
            found[corner] = float(total.group(4))
    for name in corners:
        if found.get(name) is None:
            raise ValueError(f"{path}: no total power at corner {name}")
    extra = set(found) - set(corners)
    if extra:
        raise ValueError(f"{path}: unexpected corners {sorted(extra)}")
    return found


def cell_area(path):
    """Standard-cell area in the core (um^2), from the final stage's metrics (6_report.json)."""
    try:
        metrics = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    key = "finish__design__instance__area__stdcell"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{path}: no positive {key}")
    return float(value)
