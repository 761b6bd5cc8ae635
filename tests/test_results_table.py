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
