#!/usr/bin/env python3
"""Prints the word that a make read run got back, from its ngspice log."""
import argparse
import re
import sys
from pathlib import Path


class ResultError(ValueError):
    pass


def figures(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*([-+\d.eE]+)\s*$", text)
        if not match:
            raise ResultError(f"the log has no value for {name}")
        found[name] = float(match[1])
    return found


def summary(text, address, data, corner):
    values = figures(text, ["word_c2", "bit_errors"])
    word = values["word_c2"]
    if word != int(word) or not 0 <= word <= 0xFF:
        raise ResultError(f"word_c2 = {word} is not a byte")
    read = int(word)
    verdict = "ok" if read == data and values["bit_errors"] == 0 else "MISMATCH"
    return f"read {address:#04x} at {corner}: {read:#04x} (wrote {data:#04x}), {values['bit_errors']:g} errors, {verdict}", verdict == "ok"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--address", required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        line, good = summary(Path(args.log).read_text(), int(args.address, 0), int(args.data, 0), args.corner)
    except (OSError, ResultError, ValueError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
