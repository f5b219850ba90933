# ----------------------------------------------------------------------------
# rules_table.py: README rule table against the rule script's output
# ----------------------------------------------------------------------------

import re
import sys
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rules import LU_B_MAX, WIDE_RULES                # noqa: E402

SECTION = "4"                                         # README section of the layout
HEADER  = ["rule", "measured", "figure", "limit"]
DIGITS  = Decimal("0.01")                             # um, figures in the table

NO_WIDE_LINE = "no line wide enough"
NO_SHAPES    = "no shapes on the layer"


class RuleTableError(Exception):
    """The output or the table cannot be read."""


# ---------------------------------------------------------------- rule script output

def read_output(text):
    """Figure and note of every rule that layout/rules.py printed, by rule name."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("cell = "):
        raise RuleTableError("the output does not start with 'cell = NAME'")
    if lines[-1] not in ("rules met", "rules broken"):
        raise RuleTableError(f"the output ends with {lines[-1]!r}, not with the verdict")

    figures, notes = {}, {}
    for line in lines[1:-1]:
        if line.startswith("note: "):
            name, _, note = line[len("note: "):].partition(": ")
            notes[name] = note
            continue
        if line.startswith("broken: "):
            continue
        match = re.fullmatch(r"([\w.]+) = (none|\d+\.\d+)", line)
        if not match:
            raise RuleTableError(f"unreadable line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise RuleTableError(f"{name} is printed twice")
        figures[name] = None if value == "none" else Decimal(value)

    expected = ["LU.b"] + [rule.name for rule in WIDE_RULES]
    if list(figures) != expected:
        raise RuleTableError(f"the output gives {list(figures)}, expected {expected}")
    return {name: cell_text(name, figures[name], notes.get(name)) for name in expected}


def cell_text(name, value, note):
    """The figure cell of the table that the printed figure and note call for."""
    if value is not None:
        return f"{value.quantize(DIGITS, rounding=ROUND_HALF_UP)} um"
    if note is None:
        raise RuleTableError(f"{name} has no figure and no note")
    if re.fullmatch(r"no \w+ line wider than [\d.]+ um", note):
        return NO_WIDE_LINE
    if note.endswith(" holds no shapes"):
        return NO_SHAPES
    match = re.fullmatch(r"nothing within ([\d.]+) um of \d+ wide \w+ parts over a run above [\d.]+ um",
                         note)
    if match:
        return f"nothing within {match.group(1)} um"
    raise RuleTableError(f"{name}: unknown note {note!r}")


def limit_text(name):
    if name == "LU.b":
        return f"at most {LU_B_MAX:g} um"
    rule = next(rule for rule in WIDE_RULES if rule.name == name)
    return f"at least {rule.space:g} um"


# ---------------------------------------------------------------- README table

def section_lines(text):
    """Lines of the README section numbered SECTION, without its heading."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"## {SECTION} ", line)]
    if len(starts) != 1:
        raise RuleTableError(f"{len(starts)} headings of section {SECTION}, expected one")
    start = starts[0] + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")),
               len(lines))
    return lines[start:end]


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(text):
    """Figure and limit cells of the rule table of section SECTION, by rule name."""
    lines = section_lines(text)
    headers = [index for index, line in enumerate(lines)
               if line.startswith("|") and cells(line)[0] == HEADER[0]]
    if len(headers) != 1:
        raise RuleTableError(f"{len(headers)} rule tables in section {SECTION}, expected one")
    start = headers[0]
    if cells(lines[start]) != HEADER:
        raise RuleTableError(f"the rule table's columns are {cells(lines[start])}, expected {HEADER}")
    if start + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[start + 1].strip()):
        raise RuleTableError("the rule table has no ruler below its header")

    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(HEADER):
            raise RuleTableError(f"rule table row {line!r} has {len(row)} cells, expected {len(HEADER)}")
        name, _, figure, limit = row
        if name in table:
            raise RuleTableError(f"rule {name} stands twice in the rule table")
        table[name] = (figure, limit)
    if not table:
        raise RuleTableError("the rule table has no rows")
    return table


# ---------------------------------------------------------------- comparison

def differences(output_text, readme_text):
    """Every disagreement between the printed figures and the README table."""
    printed = read_output(output_text)
    table = read_table(readme_text)
    found = []
    for name, figure in printed.items():
        if name not in table:
            found.append(f"{name}: printed as {figure!r}, not in the table")
            continue
        written, limit = table[name]
        if written != figure:
            found.append(f"{name}: the table gives {written!r}, layout/rules.py printed {figure!r}")
        if limit != limit_text(name):
            found.append(f"{name}: the table gives the limit {limit!r}, layout/rules.py checks "
                         f"{limit_text(name)!r}")
    for name in table:
        if name not in printed:
            found.append(f"{name}: in the table, not printed by layout/rules.py")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python layout/rules_table.py RULES_OUTPUT README.md")
        return 2
    try:
        texts = [Path(path).read_text() for path in argv]
        found = differences(*texts)
    except (OSError, RuleTableError, InvalidOperation) as error:
        print(f"Error: {error}")
        return 2

    for line in found:
        print(f"differs: {line}")
    if found:
        print(f"the rule table of {argv[1]} section {SECTION} differs from layout/rules.py; "
              "update it from the output above")
        return 1
    print(f"the rule table of {argv[1]} section {SECTION} agrees with layout/rules.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())
