"""Misolt's own layout checks on built GDS files."""

import argparse
import csv
from pathlib import Path

import klayout.db as kdb


def read_layout(gds, error):
    """(layout, top cell) of a GDS file that holds exactly one top cell; raises error otherwise."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as reason:
        raise error(f"{gds} can't be read: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{gds} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def table_rows(path, columns, what, error):
    """[(line number, row)] of a committed CSV table, every row with all of columns filled.

    Empty lines and lines that start with '#' are skipped. A missing or empty
    file, a missing column, or a row with a field too many, too few or empty
    raises error, which names the table as '{what} table {path}'.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} table {path} is missing")
    numbered = [(n, line) for n, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise error(f"{what} table {path} is empty")
    reader = csv.DictReader(line for _, line in numbered)
    missing = set(columns) - set(reader.fieldnames or [])
    if missing:
        raise error(f"{what} table {path} lacks the columns {', '.join(sorted(missing))}")
    rows = []
    for (number, _), row in zip(numbered[1:], reader):
        if None in row or any(row[key] is None or not row[key].strip() for key in columns):
            raise error(f"{what} table {path}, line {number}: wrong number of fields or an empty field")
        rows.append((number, row))
    return rows


def run_table(table, names, error, what, table_path, check, passed):
    """Checks the chosen cells of a committed table; returns how many fail.

    check(name) gives a cell's failure lines, which are printed; a cell with
    none prints "PASS name: " and passed(name). A name that the table lacks
    raises error.
    """
    chosen = sorted(names) if names else sorted(table)
    unknown = [name for name in chosen if name not in table]
    if unknown:
        raise error(f"{', '.join(unknown)} not in the {what} table {table_path}")
    failed = 0
    for name in chosen:
        failures = check(name)
        for line in failures:
            print(line)
        if failures:
            failed += 1
        else:
            print(f"PASS {name}: {passed(name)}")
    return failed


def table_check_main(argv, description, default_table, run, errors, what, plural):
    """Command line of a check that holds built GDS files against a committed table.

    run(table, gds_folder, cells) returns the number of failing cells. Exit 0
    when none fails, 1 when some do, 2 when the check can't run.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--table", default=default_table)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        failed = run(args.table, args.gds, set(args.cells))
    except errors as error:
        print(f"FAIL {what}: {error}")
        return 2
    print(f"{what}: {'FAIL' if failed else 'PASS'}, {failed} {plural} failing")
    return 1 if failed else 0
