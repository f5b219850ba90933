# ----------------------------------------------------------------------------
# coils.py: match, gain and noise over coil tolerance
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

import numpy as np

from gazlna import MeasurementError, run_list
from gazlna.noise import at_frequency, noise_figure_db
from gazlna.rawfile import need, read_raw

# ---------------------------------------------------------------- files and settings

RUNS      = "coils_runs.txt"
AC_RAW    = "coils_hg{hg}_{index}.raw"
NOISE_RAW = "coils_hg{hg}_{index}_noise.raw"
CSV       = "coils.csv"

RS        = 50.0                             # ohm
BAND      = (2.40e9, 2.44e9, 2.48e9)         # Hz, the .ac points
F_CENTRE  = 2.44e9                           # Hz
COILS     = ("lg", "ls", "lm", "ld")
FACTORS   = (0.9, 1.1)
MODES     = {1: "", 0: "_low"}               # hg level, figure suffix
COMBOS    = len(FACTORS) ** len(COILS)


# ---------------------------------------------------------------- runs

def read_runs(folder):
    """{hg: [(index, factors)]} from the run list; run 0 holds the nominal coils."""
    path = Path(folder) / RUNS
    runs = {hg: [] for hg in MODES}
    for number, line, fields in run_list(path):
        try:
            if len(fields) != 2 + 2 * len(COILS):
                raise ValueError
            hg, index = int(fields[0]), int(fields[1])
            factors = tuple(float(value) for value in fields[2:2 + len(COILS)])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected 'hg index' with four factors "
                                   f"and four values, got {line!r}") from None
        if hg not in runs:
            raise MeasurementError(f"{path}:{number}: hg {hg} is neither 1 nor 0")
        runs[hg].append((index, factors))

    for hg, entries in runs.items():
        indices = [index for index, _ in entries]
        if indices != list(range(COMBOS + 1)):
            raise MeasurementError(f"{path}: hg {hg} ran indices {indices}, "
                                   f"expected 0 to {COMBOS}")
        if entries[0][1] != (1.0,) * len(COILS):
            raise MeasurementError(f"{path}: run 0 of hg {hg} is not the nominal coils")
        combos = sorted(factors for _, factors in entries[1:])
        expected = sorted(combinations())
        if combos != expected:
            raise MeasurementError(f"{path}: hg {hg} does not run every combination "
                                   f"of {FACTORS} once")
    return runs


def combinations():
    grid = np.array(np.meshgrid(*[FACTORS] * len(COILS), indexing="ij"))
    return [tuple(float(value) for value in row) for row in grid.reshape(len(COILS), -1).T]


def combination_code(factors):
    """Four digits in the order Lg Ls Lm Ld: 9 for 0.9 times, 1 for 1.1, 0 for nominal."""
    digits = {0.9: "9", 1.1: "1", 1.0: "0"}
    try:
        return int("".join(digits[round(factor, 6)] for factor in factors))
    except KeyError:
        raise MeasurementError(f"factors {factors} are not 0.9, 1.0 or 1.1") from None


# ---------------------------------------------------------------- one run

def measure_run(folder, hg, index):
    """S11 and gain at the three band points and NF at the centre of one run."""
    path = Path(folder) / AC_RAW.format(hg=hg, index=index)
    vectors, _ = read_raw(path)
    freqs = np.real(need(vectors, "frequency", str(path)))
    v_in  = need(vectors, "v(rfin)", str(path))
    v_out = need(vectors, "v(rfout)", str(path))
    points = [at_frequency(freqs, frequency, str(path)) for frequency in BAND]
    v_in, v_out = np.asarray(v_in)[points], np.asarray(v_out)[points]
    if np.any(np.abs(v_in) == 0) or np.any(np.abs(1 - v_in) == 0):
        raise MeasurementError(f"{path}: v(rfin) is 0 or 1, so Zin is undefined")

    # the source is 1 V behind RS, so v(rfin) = Zin / (Zin + RS)
    zin  = RS * v_in / (1 - v_in)
    s11  = 20 * np.log10(np.abs((zin - RS) / (zin + RS)))
    gain = 20 * np.log10(np.abs(v_out / v_in))

    noise_path = Path(folder) / NOISE_RAW.format(hg=hg, index=index)
    noise, _ = read_raw(noise_path)
    noise_freqs = np.real(need(noise, "frequency", str(noise_path)))
    inoise = need(noise, "inoise_spectrum", str(noise_path))
    centre = at_frequency(noise_freqs, F_CENTRE, str(noise_path))
    nf = float(noise_figure_db(np.real(inoise[centre])))

    return {"s11_db":  [float(value) for value in s11],
            "gain_db": [float(value) for value in gain],
            "nf_db":   nf,
            "zin":     [complex(value) for value in zin]}


# ---------------------------------------------------------------- worst picks

def worst(results, key, largest):
    """(value, index, point) of the largest or least value over runs and points.

    results maps run index to its measures; a measure is one value or one
    value a band point. The first run and point win a tie.
    """
    best = None
    for index in sorted(results):
        values = np.atleast_1d(results[index][key])
        for point, value in enumerate(values):
            if np.isnan(value):
                raise MeasurementError(f"{key} of run {index} is not a number")
            if best is None or (value > best[0] if largest else value < best[0]):
                best = (float(value), index, point)
    if best is None:
        raise MeasurementError(f"no runs to pick {key} from")
    return best


# ---------------------------------------------------------------- bench

def post(folder):
    folder = Path(folder)
    runs = read_runs(folder)
    figures, rows = {}, []
    for hg, suffix in MODES.items():
        factors = dict(runs[hg])
        results = {index: measure_run(folder, hg, index) for index in factors}
        tolerance = {index: result for index, result in results.items() if index > 0}

        s11, s11_run, s11_point = worst(tolerance, "s11_db", largest=True)
        nf, nf_run, _           = worst(tolerance, "nf_db", largest=True)
        gain, gain_run, gain_pt = worst(tolerance, "gain_db", largest=False)
        top, top_run, _         = worst(tolerance, "gain_db", largest=True)
        nominal = results[0]
        centre  = nominal["zin"][BAND.index(F_CENTRE)]

        figures[f"s11_coils{suffix}_db"]          = s11
        figures[f"s11_coils{suffix}_combo"]       = combination_code(factors[s11_run])
        figures[f"s11_coils{suffix}_freq_ghz"]    = BAND[s11_point] / 1e9
        figures[f"nf_coils{suffix}_db"]           = nf
        figures[f"nf_coils{suffix}_combo"]        = combination_code(factors[nf_run])
        figures[f"gain_coils{suffix}_min_db"]     = gain
        figures[f"gain_coils{suffix}_min_combo"]  = combination_code(factors[gain_run])
        figures[f"gain_coils{suffix}_min_freq_ghz"] = BAND[gain_pt] / 1e9
        figures[f"gain_coils{suffix}_max_db"]     = top
        figures[f"gain_coils{suffix}_max_combo"]  = combination_code(factors[top_run])
        figures[f"s11_nominal{suffix}_db"]        = max(nominal["s11_db"])
        figures[f"gain_nominal{suffix}_db"]       = nominal["gain_db"][BAND.index(F_CENTRE)]
        figures[f"tilt{suffix}_db"]               = nominal["gain_db"][-1] - nominal["gain_db"][0]
        figures[f"nf_nominal{suffix}_db"]         = nominal["nf_db"]
        figures[f"x_centre{suffix}_ohm"]          = centre.imag
        figures[f"r_centre{suffix}_ohm"]          = centre.real

        for index, result in results.items():
            rows.append({"mode": "high" if hg else "low", "run": index,
                         "combo": combination_code(factors[index]),
                         **{f"{coil}_factor": factor for coil, factor in zip(COILS, factors[index])},
                         **{f"s11_{int(f / 1e7)}_db": value
                            for f, value in zip(BAND, result["s11_db"])},
                         **{f"gain_{int(f / 1e7)}_db": value
                            for f, value in zip(BAND, result["gain_db"])},
                         "nf_db": result["nf_db"],
                         **{f"re_zin_{int(f / 1e7)}": value.real
                            for f, value in zip(BAND, result["zin"])},
                         **{f"im_zin_{int(f / 1e7)}": value.imag
                            for f, value in zip(BAND, result["zin"])}})

    write_csv(folder / CSV, rows)
    return figures


def write_csv(path, rows):
    names = list(rows[0])
    with open(path, "w", newline="") as stream:
        stream.write("# generated by python -m gazlna.post coils; combo digits Lg Ls Lm Ld, "
                     "9 for 0.9 times, 1 for 1.1, 0 for nominal\n")
        writer = csv.DictWriter(stream, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                             for name, value in row.items()})
