"""Input resistance of the input cell from Eqs. 6 and 7, checked against an ngspice .ac run."""

import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

DEVICES = ("m1", "m2", "m3", "m4")
PARAMETERS = ("gm", "gds")
LIMIT = 0.10

LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TERM = re.compile(r"op_(\w+?)_(gm|gds)")


class LogError(ValueError):
    """An ngspice log that does not give a complete operating point and rin."""


class Reading(NamedTuple):
    op: dict
    rin_ac: float


def parse(text):
    """The gm and gds of each device (in S) and |Zin| at 1 kHz (in ohm) from an ngspice log."""
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.startswith(("op_", "rin_kohm")):
            continue
        match = LINE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise LogError(f"line {number} is not 'name = number': {line!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise LogError(f"line {number}: {name} is not finite ({match.group(2)})")
        if name != "rin_kohm" and not TERM.fullmatch(name):
            continue
        if name in values and values[name] != value:
            raise LogError(f"{name} is given twice, as {values[name]:g} and {value:g}")
        values[name] = value

    # required names
    wanted = [f"op_{device}_{parameter}" for device in DEVICES for parameter in PARAMETERS]
    missing = [name for name in wanted + ["rin_kohm"] if name not in values]
    if missing:
        raise LogError(f"missing from the log: {', '.join(missing)}")

    # operating point
    op = {}
    for name, value in values.items():
        term = TERM.fullmatch(name)
        if not term:
            continue
        device, parameter = term.groups()
        if parameter == "gm" and value <= 0:
            raise LogError(f"{name} must be positive, got {value:g}")
        if parameter == "gds" and value < 0:
            raise LogError(f"{name} must not be negative, got {value:g}")
        op.setdefault(device, {})[parameter] = value
    incomplete = [device for device, terms in op.items() if len(terms) < len(PARAMETERS)]
    if incomplete:
        raise LogError(f"gm or gds missing for {', '.join(incomplete)}")

    if values["rin_kohm"] <= 0:
        raise LogError(f"rin_kohm must be positive, got {values['rin_kohm']:g}")
    return Reading(op, values["rin_kohm"] * 1e3)


# Eqs. 6 and 7 of "Design of positive feedback driven current-mode amplifiers Z-Copy CDBA and CDTA,
# and filter applications" (Section 3)

def rin_eq6(op):
    """Eq. 6 in ohm, with our names (M1 input, M2 diode at W, M3 diode at Y, M4 copy of M3)."""
    m1, m2, m3, m4 = (op[device] for device in DEVICES)
    node_y = m1["gds"] + m3["gm"] + m3["gds"]
    node_w = m4["gds"] + m2["gm"] + m2["gds"]
    return (node_y - m1["gm"] * m4["gm"] / node_w) / (m1["gm"] * m3["gm"])


def rin_eq7(op):
    """Eq. 7 in ohm, with the paper's P-terminal names (M9 input, M10 and M11 feedback, M12 diode)."""
    m9, m10, m11, m12 = op["m9"], op["m10"], op["m11"], op["m12"]
    node_y = m9["gds"] + m12["gm"] + m12["gds"]
    node_w = m11["gds"] + m10["gm"] + m10["gds"]
    return (node_y - m9["gm"] * m11["gm"] / node_w) / (m9["gm"] * m12["gm"])


def loop_gain(op):
    """Effective T of Eq. 6, so that rin = (gds1 + gm3 + gds3) (1 - T) / (gm1 gm3)."""
    m1, m2, m3, m4 = (op[device] for device in DEVICES)
    node_y = m1["gds"] + m3["gm"] + m3["gds"]
    node_w = m4["gds"] + m2["gm"] + m2["gds"]
    return m1["gm"] * m4["gm"] / (node_w * node_y)


def loop_gain_for_rin(op, rin):
    """The effective T at which Eq. 6 gives rin (in ohm) with the conductances of op."""
    m1, m3 = op["m1"], op["m3"]
    node_y = m1["gds"] + m3["gm"] + m3["gds"]
    return 1 - rin * m1["gm"] * m3["gm"] / node_y


def agree(rin_eq, rin_ac, limit=LIMIT):
    """|rin_eq - rin_ac| / |rin_ac| and whether it is at most the limit."""
    if not (math.isfinite(rin_eq) and math.isfinite(rin_ac)) or rin_ac == 0:
        raise ValueError(f"cannot compare rin_eq = {rin_eq} with rin_ac = {rin_ac}")
    difference = abs(rin_eq - rin_ac) / abs(rin_ac)
    return difference, difference <= limit


def report(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LogError(f"cannot read the log ({error.strerror or error})") from None
    reading = parse(text)
    rin = rin_eq6(reading.op)
    difference, passed = agree(rin, reading.rin_ac)
    lines = [
        f"rin_eq6_kohm = {rin / 1e3:.6g}",
        f"loop_gain = {loop_gain(reading.op):.6g}",
        f"rin_ac_kohm = {reading.rin_ac / 1e3:.6g}",
        f"difference_pct = {100 * difference:.6g}",
        "pass" if passed else f"fail (above {100 * LIMIT:g} %)",
    ]
    return lines, passed


def main(argv):
    if not argv:
        print("usage: python -m study.eq6 LOG [LOG ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            lines, passed = report(path)
        except ValueError as error:
            print(f"{path}: error: {error}", file=sys.stderr)
            status = 2
            continue
        for line in lines:
            print(f"{path}: {line}")
        if not passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
