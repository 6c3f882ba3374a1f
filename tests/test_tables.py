# ============================================================================
# test_tables.py            Datasheet table generator
# ============================================================================

import pytest

from model import tables


def records(*pairs):
    return [{"row": "x", "where": where, "value": str(value), "unit": "", "netlist": "layout"}
            for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_value_nearest_its_limit(order):
    values = records(("typ", 28.0), ("slow_hot", 24.5))[::order]
    assert tables.worst_of({"min": 24}, values) == (24.5, "slow_hot")
    values = records(("typ", 1.2), ("fast_cold", 2.9))[::order]
    assert tables.worst_of({"max": 3}, values) == (2.9, "fast_cold")
    values = records(("typ low", -1.5), ("typ high", 1.1))[::order]
    assert tables.worst_of({"min": -2, "max": 2}, values) == (-1.5, "typ low")


def test_margin_signs():
    assert tables.margin_text({"min": 3}, 2.9) == "-0.1"
    assert tables.margin_text({"max": 0}, 0.0) == "0"
    assert tables.margin_text({"min": -2, "max": 2}, 1.5) == "0.5"


def test_table_columns_fit_their_widest_cell():
    text = tables.simple_table([["row", "value"], ["a_rather_long_name", "1"]])
    rule, header, _, body, _ = text.splitlines()
    assert rule == "=" * 18 + " " + "=" * 5
    assert body.startswith("a_rather_long_name 1")


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,figure\nx,1\n")
    with pytest.raises(tables.TableError):
        tables.read_values(garbled)


def test_rows_come_from_included_files(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 24\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                      '[[spec]]\nname = "own"\nfigure = "ac.bw_ghz"\nmax = 1\n')
    rows, drawn = tables.read_config(config)
    assert [row["name"] for row in rows] == ["gain", "own"]
    assert drawn == []


def test_a_drawn_cell_names_its_source():
    values = records(("typ", 1.0))
    assert tables.source_of(values, []) == "extracted"
    values[0]["netlist"] = "schematic"
    assert tables.source_of(values, ["remlim_front"]) == "remlim_front extracted"
    assert tables.source_of(values, []) == "schematic"
