# ----------------------------------------------------------------------------
# test_rules_table.py: README rule table against the rule script's output
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import CASES, REPO

sys.path.insert(0, str(REPO / "layout"))

import rules_table                                    # noqa: E402

OUTPUT = (CASES / "rules_output.txt").read_text()
README = (CASES / "rules_readme.md").read_text()


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def check(tmp_path, output, readme, capsys):
    (tmp_path / "rules.txt").write_text(output)
    (tmp_path / "README.md").write_text(readme)
    code = rules_table.main([str(tmp_path / "rules.txt"), str(tmp_path / "README.md")])
    return code, capsys.readouterr().out.splitlines()


# ---------------------------------------------------------------- agreement

def test_table_that_agrees(tmp_path, capsys):
    assert rules_table.differences(OUTPUT, README) == []
    code, lines = check(tmp_path, OUTPUT, README, capsys)
    assert code == 0
    assert lines == ["the rule table of " + str(tmp_path / "README.md") +
                     " section 4 agrees with layout/rules.py"]


def test_figures_round_half_up_to_two_decimals():
    assert rules_table.cell_text("M4.e", rules_table.Decimal("0.405"), None) == "0.41 um"
    assert rules_table.cell_text("M4.e", rules_table.Decimal("0.404"), None) == "0.40 um"


# ---------------------------------------------------------------- one figure off

@pytest.mark.parametrize("readme_edit, output_edit, rule", [
    (("| 0.36 um |", "| 0.37 um |"), None, "M1.e"),
    (("| 1.40 um |", "| 0.80 um |"), None, "M5.e"),
    (("| nothing within 2 um |", "| no line wide enough |"), None, "M5.f"),
    (("| 0.41 um | at least 0.24 um |", "| 0.41 um | at least 0.21 um |"), None, "M4.e"),
    (None, ("M2.e = 0.290", "M2.e = 0.310"), "M2.e"),
    (None, ("M4.e = 0.405", "M4.e = 0.404"), "M4.e"),
    (None, ("note: M3.f: no Metal3 line wider than 10 um",
            "note: M3.f: nothing within 2 um of 1 wide Metal3 parts over a run above 10 um"), "M3.f"),
])
def test_table_that_differs_by_one_figure(tmp_path, capsys, readme_edit, output_edit, rule):
    readme = edited(README, *readme_edit) if readme_edit else README
    output = edited(OUTPUT, *output_edit) if output_edit else OUTPUT
    found = rules_table.differences(output, readme)
    assert len(found) == 1 and found[0].startswith(f"{rule}: ")
    code, lines = check(tmp_path, output, readme, capsys)
    assert code == 1
    assert lines[0].startswith(f"differs: {rule}: ") and "differs from layout/rules.py" in lines[-1]


def test_rule_missing_from_the_table_or_the_output(tmp_path):
    row = next(line for line in README.splitlines() if line.startswith("| TM2.bR |"))
    found = rules_table.differences(OUTPUT, edited(README, row + "\n", ""))
    assert found == ["TM2.bR: printed as 'no shapes on the layer', not in the table"]

    extra = row.replace("TM2.bR", "TM1.bR")
    found = rules_table.differences(OUTPUT, edited(README, row + "\n", row + "\n" + extra + "\n"))
    assert found == ["TM1.bR: in the table, not printed by layout/rules.py"]


# ---------------------------------------------------------------- garbled

@pytest.mark.parametrize("old, new, message", [
    ("| M1.e | space beside Metal1 wider than 0.3 um over 1 um | 0.36 um |",
     "| M1.e | space beside Metal1 wider than 0.3 um over 1 um 0.36 um |", "has 3 cells"),
    ("## 4 Layout", "## Layout", "0 headings of section 4"),
    ("The rule script printed", "| rule | measured | figure | limit |\n\nThe rule script printed",
     "2 rule tables in section 4"),
    ("|---|---|---|---|\n| LU.b", "| LU.b", "no ruler"),
    ("| rule | measured | figure | limit |\n|---|---|---|---|\n| LU.b",
     "| rule | figure | limit |\n|---|---|---|\n| LU.b", "columns are"),
    ("| M2.e | space", "| M2.e | space beside Metal2 | 0.29 um | at least 0.24 um |\n| M2.e | space",
     "M2.e stands twice"),
])
def test_garbled_table_fails(tmp_path, capsys, old, new, message):
    readme = README.replace(old, new, 1)
    assert readme != README
    code, lines = check(tmp_path, OUTPUT, readme, capsys)
    assert code == 2
    assert lines[-1].startswith("Error:") and message in lines[-1]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rules met\n", ""), "not with the verdict"),
    (lambda text: "Error: build/gds/lna_core.gds: not found\n", "does not start with"),
    (lambda text: "", "does not start with"),
    (lambda text: text.replace("M2.e = 0.290", "M2.e = 0.29um"), "unreadable line"),
    (lambda text: text.replace("M2.e = 0.290\n", ""), "expected"),
    (lambda text: text.replace("TopMetal2 holds no shapes", "TopMetal2 looks odd"), "unknown note"),
    (lambda text: text.replace("note: TM2.bR: TopMetal2 holds no shapes\n", ""),
     "no figure and no note"),
])
def test_garbled_output_fails(tmp_path, capsys, edit, message):
    code, lines = check(tmp_path, edit(OUTPUT), README, capsys)
    assert code == 2
    assert lines[-1].startswith("Error:") and message in lines[-1]


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "README.md").write_text(README)
    code = rules_table.main([str(tmp_path / "rules.txt"), str(tmp_path / "README.md")])
    assert code == 2
    assert capsys.readouterr().out.startswith("Error:")
