# ----------------------------------------------------------------------------
# __init__.py: gazlna measurement package
# ----------------------------------------------------------------------------


from pathlib import Path


class MeasurementError(Exception):
    """A figure could not be measured from the simulation output."""


def run_list(path):
    """[(line number, line, fields)] of a bench's run list, blank and comment lines left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: run list not found")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if fields and not fields[0].startswith(("#", "*")):
            entries.append((number, line, fields))
    return entries


def print_figures(measure):
    """Run measure() and print its figures as 'name = value'; returns the exit code.

    Any failure prints one 'Error:' line and gives 1, so a bench never
    reports a figure that it did not measure.
    """
    import math

    try:
        figures = measure()
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}")
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"Error: figure {name} is not finite ({value})")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
