# ----------------------------------------------------------------------------
# __init__.py: gazlna measurement package
# ----------------------------------------------------------------------------


class MeasurementError(Exception):
    """A figure could not be measured from the simulation output."""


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
