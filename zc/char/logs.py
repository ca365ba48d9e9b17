# =============================================================================
# zc/char/logs.py  reading labelled values from ngspice logs
# =============================================================================

import math
import re

FAULTS = (
    re.compile(r"failed", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"can't parse", re.IGNORECASE),
    re.compile(r"\babort", re.IGNORECASE),
    re.compile(r"non-increasing", re.IGNORECASE),
)
CHARACTERISER_LABEL = r"zc[a-z]_[a-z0-9_]+"


class LogError(Exception):
    pass


def parse_log(text, expected, where, label=CHARACTERISER_LABEL):
    # where names the run folder and deck, so every message points at the run;
    # label is the pattern of the names that the deck prints
    own_label = re.compile(rf"^\s*({label})\b", re.IGNORECASE)
    labelled = re.compile(rf"^\s*({label})\s*=\s*(\S+)(\s.*)?$", re.IGNORECASE)
    if text is None or not text.strip():
        raise LogError(f"{where}: ngspice wrote nothing")

    for number, line in enumerate(text.splitlines(), 1):
        for pattern in FAULTS:
            if pattern.search(line):
                raise LogError(f"{where}: line {number}: {line.strip()}")

    expected = {label.lower() for label in expected}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not own_label.match(line):
            continue
        match = labelled.match(line)
        if not match:
            raise LogError(f"{where}: line {number} is not 'label = value': {line.strip()}")
        label, raw = match.group(1).lower(), match.group(2)
        if label not in expected:
            raise LogError(f"{where}: line {number}: unexpected label {label}")
        if label in values:
            raise LogError(f"{where}: line {number}: {label} is printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise LogError(f"{where}: line {number}: {label} has no number: {raw}") from None
        if not math.isfinite(value):
            raise LogError(f"{where}: line {number}: {label} is not finite: {raw}")
        values[label] = value

    missing = sorted(expected - set(values))
    if missing:
        shown = ", ".join(missing[:4])
        more = ", ..." if len(missing) > 4 else ""
        raise LogError(f"{where}: {len(missing)} labelled values missing ({shown}{more})")
    return values


def assemble(points, keys, where):
    # points: iterable of (key, value) from every run of one table
    table = {}
    for key, value in points:
        if key in table:
            raise LogError(f"{where}: index {key} is given twice")
        if not isinstance(value, float) or not math.isfinite(value):
            raise LogError(f"{where}: index {key} has no finite value: {value!r}")
        table[key] = value
    missing = [key for key in keys if key not in table]
    if missing:
        raise LogError(f"{where}: {len(missing)} indices missing, first {missing[0]}")
    extra = [key for key in table if key not in set(keys)]
    if extra:
        raise LogError(f"{where}: index {extra[0]} lies outside the table")
    return table
