"""Post scripts of the benches, and the reader of the figures they and the decks print."""

import math
import re

_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$", re.I)


def read_figures(text, names, error, where="the run log"):
    """{name: value} of the lines 'name = number' in text, for each of names exactly once, finite.

    A value may be followed by ngspice's ' at= WHERE' of a max or min measure,
    which is dropped. error is the exception class to raise.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if " at=" in value:
            value = value.split(" at=")[0].strip()
        if name in found:
            raise error(f"{name} is printed twice in {where}")
        try:
            found[name] = float(value)
        except ValueError:
            raise error(f"{name} = {value!r} in {where} is not a number") from None
    for name in names:
        key = name.lower()
        if key not in found:
            raise error(f"no line '{key} = number' in {where}")
        if not math.isfinite(found[key]):
            raise error(f"{key} = {found[key]} in {where} is not finite")
    return {name: found[name.lower()] for name in names}


def run_log(error):
    """The text of run.log in $SIGNOFF_DIR; a missing folder or log raises error."""
    import os
    from pathlib import Path

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise error(f"{log} is missing")
    return log.read_text()


def print_figures(figures, form=".6g"):
    """Prints each figure as 'name = number', the form that signoff and the decks use."""
    for name, value in figures.items():
        print(f"{name} = {value:{form}}")


def run_main(main, *errors):
    """Runs a script's main; an error of the given kinds goes to stderr and the script exits with 1."""
    import sys

    try:
        main()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
