# ----------------------------------------------------------------------------
# rawfile.py: ngspice raw file reader
# ----------------------------------------------------------------------------

import re
import tempfile
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gazlna import MeasurementError

HEADER_ENDS = ("\nBinary:\n", "\nValues:\n")


# ---------------------------------------------------------------- reading

def read_raw(path):
    """Read the first plot of a raw file.

    Returns (vectors, plot_name), vectors mapping each lower-case vector name
    to a numpy array. A name that occurs again in the same plot is kept as
    name#2, name#3 and so on.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    blob = path.read_bytes()
    if not blob.strip():
        raise MeasurementError(f"{path}: raw file is empty")

    # spicelib drops or rejects repeated vector names (the PSP flicker
    # sub-part appears twice), so the reader is given a copy in which every
    # repeat carries a #n suffix.
    try:
        renamed = _rename_repeats(blob)
        if renamed is None:
            raw = RawRead(path, traces_to_read="*", verbose=False)
            vectors, plot_name = _collect(raw)
        else:
            with tempfile.TemporaryDirectory() as folder:
                copy = Path(folder) / path.name
                copy.write_bytes(renamed)
                raw = RawRead(copy, traces_to_read="*", verbose=False)
                vectors, plot_name = _collect(raw)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    except Exception as error:
        raise MeasurementError(
            f"{path}: not a readable raw file ({type(error).__name__}: {error})") from None

    return vectors, plot_name


def _collect(raw):
    if raw.get_nr_plots() == 0:
        raise MeasurementError("raw file holds no plot with data")

    names  = raw.get_trace_names()
    points = raw.get_len()
    if not names or points < 1:
        raise MeasurementError("raw file holds no data points")

    vectors = {}
    for name in names:
        wave = np.array(raw.get_wave(name))
        if name.lower() in ("frequency", "time") and np.iscomplexobj(wave):
            wave = wave.real
        if wave.shape != (points,):
            raise MeasurementError(f"vector {name} holds {wave.size} points, header says {points}")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError(f"vector {name} holds values that are not finite")
        vectors[name.lower()] = wave
    return vectors, raw.get_plot_name()


def _rename_repeats(blob):
    """Return the file with repeated vector names suffixed, or None."""
    encoding = "utf_16_le" if blob[1:2] == b"\x00" else "utf_8"
    ends = [blob.find(marker.encode(encoding)) for marker in HEADER_ENDS]
    ends = [end for end in ends if end >= 0]
    if not ends:
        return None
    end    = min(ends) + len("\n".encode(encoding))
    header = blob[:end].decode(encoding, errors="replace")
    start  = header.find("Variables:\n")
    if start < 0:
        return None

    seen  = {}
    lines = header[start:].split("\n")
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split("\t")
        if len(fields) < 3:
            continue
        key = fields[2].lower()
        seen[key] = seen.get(key, 0) + 1
        if seen[key] > 1:
            fields[2] = f"{fields[2]}#{seen[key]}"
            lines[index] = "\t".join(fields)
    if max(seen.values(), default=1) == 1:
        return None

    new_header = header[:start] + "\n".join(lines)
    return new_header.encode(encoding) + blob[end:]


# ---------------------------------------------------------------- lookup

def need(vectors, names, source="raw file"):
    """Return the first vector present among names (a name or a tuple)."""
    if isinstance(names, str):
        names = (names,)
    for name in names:
        if name.lower() in vectors:
            return vectors[name.lower()]
    wanted  = " or ".join(names)
    present = ", ".join(sorted(vectors)) or "none"
    raise MeasurementError(f"{source}: vector {wanted} is missing; vectors present: {present}")


def base_name(name):
    """Strip the #n suffix that read_raw gives a repeated name."""
    return re.sub(r"#\d+$", "", name)
