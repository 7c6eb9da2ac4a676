#!/usr/bin/env python3
"""Print a TOML file as JSON on stdout, so that Tcl can read it."""

import json
import sys

try:
    import tomllib
except ImportError:
    sys.exit("toml2json: tomllib is missing, python 3.11 or later is needed")


def main():
    if len(sys.argv) != 2:
        sys.exit("toml2json: usage: toml2json.py FILE")
    path = sys.argv[1]
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        # Dates and nan have no JSON form, so they stop the run here.
        text = json.dumps(data, allow_nan=False)
    except (OSError, tomllib.TOMLDecodeError, TypeError, ValueError) as error:
        message = " ".join(str(error).split())
        sys.exit(f"toml2json: {path}: {message}")
    sys.stdout.write(text + "\n")


if __name__ == "__main__":
    main()
