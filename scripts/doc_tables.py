#!/usr/bin/env python3
"""Puts the tables of a finished run into README.md and doc/datasheet.md, between their markers.

usage: doc_tables.py results TABLE.md "run description" FILE...
       doc_tables.py model SPEC_FOLDER "run description" FILE...
       doc_tables.py records TABLE.md "run description" FILE...
"""

import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# figures of the model bench for each corner: name, column heading, format
MODEL_COLUMNS = [
    ("untrimmed_gain_error_pct", "Untrimmed, transistors (%)", "{:+.4f}"),
    ("predicted_gain_error_pct", "Predicted, model (%)", "{:+.4f}"),
    ("transistor_gain_error_code0_pct", "Code 0, transistors (%)", "{:+.4f}"),
    ("model_gain_error_code0_pct", "Code 0, model (%)", "{:+.4f}"),
    ("transistor_gain_error_code31_pct", "Code 31, transistors (%)", "{:+.4f}"),
    ("model_gain_error_code31_pct", "Code 31, model (%)", "{:+.4f}"),
    ("adder_k", "k", "{:.4f}"),
    ("subadc_low_mv", "Sub-ADC low (mV)", "{:+.1f}"),
    ("subadc_high_mv", "Sub-ADC high (mV)", "{:+.1f}"),
    ("comparator_noise_mv", "Comparator noise (mV)", "{:.2f}"),
    ("loop_gain_main_db", "Main loop (dB)", "{:.1f}"),
    ("loop_gain_aux_db", "Aux loop (dB)", "{:.1f}"),
    ("model_cal_code", "Model's code", "{:.0f}"),
    ("sndr_db", "SNDR (dB)", "{:.2f}"),
]


class TableError(Exception):
    pass


def marked(name):
    return f"<!-- {name} start: written by scripts/doc_tables.py -->", f"<!-- {name} end -->"


def insert(path, name, body):
    start, end = marked(name)
    text = pathlib.Path(path).read_text()
    head, found_start, rest = text.partition(start)
    _, found_end, tail = rest.partition(end)
    if not found_start or not found_end:
        raise TableError(f"{path} has no {name} markers")
    pathlib.Path(path).write_text(f"{head}{start}\n{body}\n{end}{tail}")


def signoff_table(path):
    table = pathlib.Path(path).read_text().strip()
    if not table.startswith("| Row |"):
        raise TableError(f"{path} is not a sign-off results table")
    return table


def model_figures(log):
    """The figures that one corner's model bench printed, each name once."""
    figures = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) in figures:
            raise TableError(f"{log}: {match.group(1)} twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise TableError(f"{log}: garbled line '{line.strip()}'") from error
    return figures


def model_table(spec):
    heading = "| Corner | " + " | ".join(column for _, column, _ in MODEL_COLUMNS) + " |"
    lines = [heading, "|" + "---|" * (len(MODEL_COLUMNS) + 1)]
    agreement = None
    for corner in CORNERS:
        log = pathlib.Path(spec) / "model" / corner / "command.log"
        try:
            figures = model_figures(log)
        except OSError as error:
            raise TableError(f"{log}: {error}") from error
        missing = [name for name, _, _ in MODEL_COLUMNS if name not in figures]
        if missing:
            raise TableError(f"{log} lacks {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(form.format(figures[name]) for name, _, form in MODEL_COLUMNS) + " |")
        if corner == "tt":
            if "agreement_pp" not in figures:
                raise TableError(f"{log} lacks agreement_pp")
            agreement = figures["agreement_pp"]
    return "\n".join(lines) + f"\n\nAgreement at tt, the largest difference over codes 0, 16 and 31: {agreement:.4f} pp."


def main():
    if len(sys.argv) < 5 or sys.argv[1] not in ("results", "model", "records"):
        sys.exit(__doc__)
    kind, source, description, files = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    try:
        if kind == "results":
            table = signoff_table(source)
        elif kind == "model":
            table = model_table(source)
        else:
            table = pathlib.Path(source).read_text().strip()
            if not table.startswith("| Corner |"):
                raise TableError(f"{source} is not a records table")
        for path in files:
            insert(path, kind, f"{description}\n\n{table}")
    except (TableError, OSError) as error:
        sys.exit(f"doc_tables: {error}")


if __name__ == "__main__":
    main()
