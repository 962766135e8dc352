#!/usr/bin/env python3
"""Every sg13_hv MOS of the given netlists inside the kit's stated model range.

The range is the one stated in the header of the kit's hv MOS model parameters:
L from 0.45 um (nMOS) or 0.40 um (pMOS) to 10 um, W from 0.3 to 10 um a finger.
Outside it the models extrapolate.
"""

import argparse
import re
import sys
from pathlib import Path

MICRON = 1e-6
RANGES = {  # model: (L min, L max, W a finger min, W a finger max), in um
    "sg13_hv_nmos": (0.45, 10.0, 0.3, 10.0),
    "sg13_hv_pmos": (0.40, 10.0, 0.3, 10.0),
}
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", re.IGNORECASE)
SLACK = 1e-9  # relative, for values printed with rounding


class RangeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise RangeError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RangeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def devices(path):
    """(where, model, parameters) for every instance of a model in RANGES or like it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RangeError(f"{path}: cannot read: {error}") from None
    cell = "top"
    found = []
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1] if len(words) > 1 else "?"
            continue
        if keyword.startswith(".") or keyword[0] not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if not model.startswith("sg13_") or not re.search(r"[np]mos", model):
            continue
        where = f"{path}:{number} {cell}/{words[0]}"
        if model not in RANGES:
            raise RangeError(f"{where}: no stated range for model {model}")
        params = {}
        for word in words:
            if "=" in word:
                key, _, text_value = word.partition("=")
                params[key.lower()] = text_value
        found.append((where, model, params))
    return found


def violations(where, model, params):
    for key in ("w", "l"):
        if key not in params:
            raise RangeError(f"{where}: no {key}=")
    length = value(params["l"], where) / MICRON
    width = value(params["w"], where) / MICRON
    fingers = value(params.get("ng", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise RangeError(f"{where}: ng={params['ng']} is not a whole number of fingers")
    finger = width / fingers
    l_min, l_max, w_min, w_max = RANGES[model]
    found = []
    if not l_min * (1 - SLACK) <= length <= l_max * (1 + SLACK):
        found.append(f"{where}: L {length:g} um outside {l_min:g} to {l_max:g} um")
    if not w_min * (1 - SLACK) <= finger <= w_max * (1 + SLACK):
        found.append(f"{where}: W {finger:g} um a finger outside {w_min:g} to {w_max:g} um")
    return found


def check(paths):
    count, found = 0, []
    for path in paths:
        for where, model, params in devices(path):
            count += 1
            found += violations(where, model, params)
    if count == 0:
        raise RangeError("no sg13_hv MOS in " + " ".join(str(path) for path in paths))
    return count, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check sg13_hv MOS sizes against the model range.")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        count, found = check(args.netlists)
    except RangeError as error:
        raise SystemExit(f"model_range: {error}") from None
    for line in found:
        print(line)
    if found:
        print(f"model_range: {len(found)} of {count} MOS sizes outside the model range", file=sys.stderr)
        return 1
    print(f"model_range: {count} MOS inside the model range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
