#!/usr/bin/env python3
"""Puts a sign-off run's spec/table.md into README.md between the results markers.

usage: readme_table.py TABLE.md "run description"
"""

import pathlib
import sys

START = "<!-- results start: written by scripts/readme_table.py -->"
END = "<!-- results end -->"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    table = pathlib.Path(sys.argv[1]).read_text().strip()
    if not table.startswith("| Row |"):
        sys.exit(f"{sys.argv[1]} is not a sign-off results table")
    readme = pathlib.Path("README.md")
    text = readme.read_text()
    head, _, rest = text.partition(START)
    _, found, tail = rest.partition(END)
    if not found:
        sys.exit("README.md has no results markers")
    body = f"{START}\n{sys.argv[2]}\n\n{table}\n{END}"
    readme.write_text(head + body + tail)


if __name__ == "__main__":
    main()
