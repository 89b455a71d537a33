import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("doc_tables", ROOT / "scripts" / "doc_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def write_logs(spec, extra=""):
    for index, corner in enumerate(tables.CORNERS):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {0.001 * (index + 1) + position}" for position, (name, _, _) in
                 enumerate(tables.MODEL_COLUMNS)]
        if corner == "tt":
            lines.append("agreement_pp = 0.0123")
        (folder / "command.log").write_text("row noise\n" + "\n".join(lines) + "\n" + extra)


def test_insert_between_markers(tmp_path):
    start, end = tables.marked("results")
    path = tmp_path / "doc.md"
    path.write_text(f"head\n{start}\nold\n{end}\ntail\n")
    tables.insert(path, "results", "new")
    assert path.read_text() == f"head\n{start}\nnew\n{end}\ntail\n"


def test_insert_without_markers_fails(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("no markers\n")
    with pytest.raises(tables.TableError):
        tables.insert(path, "model", "new")


def test_model_table_rows_in_corner_order(tmp_path):
    write_logs(tmp_path)
    lines = tables.model_table(tmp_path).splitlines()
    assert lines[2].startswith("| tt | +0.0010 | +1.0010 |")
    assert lines[5].startswith("| ff_hot | +0.0040 | +1.0040 |")
    assert lines[-1].endswith("0.0123 pp.")


def test_model_table_missing_figure_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("sndr_db", "other"))
    with pytest.raises(tables.TableError, match="sndr_db"):
        tables.model_table(tmp_path)


@pytest.mark.parametrize("extra", ["sndr_db = 3\n", "adder_k = many\n"])
def test_model_table_repeated_or_garbled_fails(tmp_path, extra):
    write_logs(tmp_path, extra)
    with pytest.raises(tables.TableError):
        tables.model_table(tmp_path)


def test_model_table_missing_corner_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "model" / "ss_cold" / "command.log").unlink()
    with pytest.raises(tables.TableError):
        tables.model_table(tmp_path)


def test_results_table_must_be_signoff_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Name | Value |\n")
    with pytest.raises(tables.TableError):
        tables.signoff_table(path)
