# ==================================================================
# test_results_table.py  README results table: fill, bad input
# ==================================================================
import pytest

from melcor.results_table import BEGIN, END, TableError, fill, main, read_table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power | <= 250 | 146 | uW | tt | 146 | 146 | met |
"""


def test_fill_replaces_only_the_marked_part(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    readme = f"# Title\n\nintro\n\n{BEGIN}\nold\n{END}\n\n## next\n"
    result = fill(readme, read_table(path), "the run X")
    assert result.startswith("# Title\n\nintro\n\n")
    assert result.endswith(f"{END}\n\n## next\n")
    assert "old" not in result
    assert "Figures of the run X." in result
    assert "| power | <= 250 | 146 |" in result


def test_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("Row Limit\nnot a table\n")
    with pytest.raises(TableError, match="not a signoff spec table"):
        read_table(path)
    path.write_text(TABLE + "stray text\n")
    with pytest.raises(TableError, match="not a table row"):
        read_table(path)
    with pytest.raises(TableError, match="cannot read"):
        read_table(tmp_path / "absent.md")


def test_refuses_a_readme_without_markers(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    assert main([str(path), "--run", "x", "--readme", str(readme)]) == 2
    assert readme.read_text() == "# Title\n"


def test_fills_the_datasheet_and_the_readme_alike(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{BEGIN}\nold\n{END}\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n## 3 Rows\n\nintro\n\n{BEGIN}\nold\n{END}\n\n## 4 Curves\n")
    assert main([str(path), "--run", "the run Y", "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert text.startswith("# Sheet\n\n## 3 Rows\n\nintro\n\n") and text.endswith(f"{END}\n\n## 4 Curves\n")
    assert "Figures of the run Y." in text and "| power | <= 250 | 146 |" in text and "old" not in text
    assert "old" in readme.read_text()
    assert main([str(path), "--run", "the run Z", "--readme", str(readme), "--datasheet", str(sheet)]) == 0
    assert "Figures of the run Z." in readme.read_text() and "Figures of the run Z." in sheet.read_text()


def test_a_datasheet_without_markers_leaves_every_document_unwritten(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{BEGIN}\nold\n{END}\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    assert main([str(path), "--run", "x", "--readme", str(readme), "--datasheet", str(sheet)]) == 2
    assert readme.read_text() == f"# Title\n\n{BEGIN}\nold\n{END}\n"
    assert sheet.read_text() == "# Sheet\n"
