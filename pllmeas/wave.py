import numpy as np


def read_table(path, names):
    """Read vectors from an ngspice wrdata file; returns {name: (t, v)}.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`, as the loop
    bench does. ngspice 45 then writes one header line of names (the scale, such as time,
    first) and one whitespace-separated row per time point: the time, then one column for each
    vector in the order given to wrdata. Without wr_singlescale it repeats the time column
    before every vector, and without wr_vecnames it writes no header, so both are refused.
    Names are matched exactly as written in the header (as typed in the wrdata command) and
    must not contain whitespace. Time must increase strictly from row to row.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line of names; write it with 'set wr_vecnames'")
    if header[0] in header[1:]:
        raise ValueError(f"{path}: the scale {header[0]!r} repeats; write it with 'set wr_singlescale'")
    if len(header) < 2:
        raise ValueError(f"{path}: no vectors in the header")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise ValueError(f"{path}: no vector {missing[0]!r}; the file holds {', '.join(header[1:])}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} row {number}: {len(fields)} columns, the header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number = next(number for number, fields in enumerate(rows, start=2) if not all(map(is_number, fields)))
        raise ValueError(f"{path} row {number}: not a number: {lines[number - 1].strip()}") from None
    if not np.all(np.isfinite(data)):
        number = 2 + int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise ValueError(f"{path} row {number}: value not finite")

    t = data[:, 0]
    steps = np.flatnonzero(np.diff(t) <= 0)
    if steps.size:
        raise ValueError(f"{path} row {int(steps[0]) + 3}: time does not increase")
    return {name: (t.copy(), data[:, header.index(name)].copy()) for name in names}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
