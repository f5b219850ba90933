# ----------------------------------------------------------------------------
# noise.py: noise figure and its shares by device group
# ----------------------------------------------------------------------------

import bisect
import re
from dataclasses import dataclass, field

import numpy as np

from gazlna import MeasurementError
from gazlna.rawfile import base_name, need

BOLTZMANN     = 1.380649e-23     # J/K
T0            = 290.0            # K, noise figure reference
RS            = 50.0             # ohm, source resistance
OTHER         = "other"
SUM_TOLERANCE = 1e-3             # relative, device totals against onoise_spectrum


# ---------------------------------------------------------------- default grouping
# Patterns are searched in the lower-case vector name; the first group whose
# pattern matches a device total takes the whole device. Below xcore a level
# is joined by a dot in the schematic and by an underscore in the flat
# extraction (xinput.xm1_1 or xinput_xm1_1), so both are accepted.

DEFAULT_GROUPS = (
    ("match",     r"\.xdut\.(xlg|xls)\."),
    ("match",     r"\.xdut\.xesd[pn]\."),
    ("match",     r"\.xdut\.xcore\.xinput[._](xcin|xcex)\."),
    ("input",     r"\.xdut\.xcore\.xinput[._]xm1_\d+\."),
    ("high_gain", r"\.xdut\.xcore\.xcascode[._]xm2_h\d+\."),
    ("steering",  r"\.xdut\.xcore\.xcascode[._]xm2_s\d+\."),
    ("cascode",   r"\.xdut\.xcore\.xcascode[._]"),
    ("cascode",   r"\.xdut\.xlm\."),
    ("cascode",   r"\.xdut\.xcore\.xinput[._]xcd1\."),
    ("load",      r"\.xdut\.xld\."),
    ("load",      r"\.xdut\.xcore\.xtank[._]"),
    ("load",      r"\.xdut\.xwire[^.]*\."),
    ("mixer",     r"\.xmixer\."),
    ("bias",      r"\.xdut\.xcore\.xbias[._]"),
    ("bias",      r"\.xdut\.xcore\.xinput[._]xrb\."),
    ("bias",      r"\.xref\."),
    ("bias",      r"^onoise_ren$"),
    ("step",      r"\.xdut\.xcore\.xstep[._]"),
    ("step",      r"^onoise_rhg$"),
)

# A sub-part that matches one of these moves from the group of its device
# total to the named group.
DEFAULT_SUBPARTS = (
    ("gate",      r"\.xdut\.xcore\.xinput[._]xm1_\d+\.[^.]*_rgate$"),
)

DEFAULT_ORDER = ("match", "gate", "input", "cascode", "high_gain", "steering", "load", "mixer", "bias",
                 "step")


# ---------------------------------------------------------------- noise figure

def noise_factor(inoise, rs=RS):
    """F from the input-referred noise density in V/sqrt(Hz) at the source EMF."""
    return 1.0 + np.asarray(inoise) ** 2 / (4.0 * BOLTZMANN * T0 * rs)


def noise_figure_db(inoise, rs=RS):
    return 10.0 * np.log10(noise_factor(inoise, rs))


# ---------------------------------------------------------------- device entries

def split_entries(names):
    """Sort the onoise_ vector names into device totals and sub-parts.

    Returns (totals, parts): totals is a list of names, parts maps each
    sub-part name to its total (None when the total is not in the plot).
    A name is a sub-part when it holds a space (r3_cmc noise sources) or when
    it extends another name by _suffix and nothing extends it in turn.
    """
    entries = [name for name in names
               if name.startswith("onoise_")
               and base_name(name) not in ("onoise_spectrum", "onoise_total")]
    stems  = {base_name(name) for name in entries}
    ranked = sorted(stems)

    def parent(stem):
        cut = stem.rfind("_")
        while cut > len("onoise"):
            candidate = stem[:cut]
            if candidate in stems and " " not in candidate:
                return candidate
            cut = stem.rfind("_", 0, cut)
        return None

    def has_children(stem):
        after = bisect.bisect_left(ranked, stem + "_")
        return after < len(ranked) and ranked[after].startswith(stem + "_")

    totals, parts = [], {}
    for name in entries:
        stem  = base_name(name)
        owner = parent(stem)
        if " " in stem or (owner is not None and not has_children(stem)):
            parts[name] = owner
        else:
            totals.append(name)
    return totals, parts


# ---------------------------------------------------------------- shares

@dataclass
class NoiseBreakdown:
    frequency: float
    factor:    float
    nf_db:     float
    shares:    dict                                  # group -> share of F - 1
    members:   dict = field(default_factory=dict)    # group -> entry names


def first_match(name, table):
    for group, pattern in table:
        if re.search(pattern, name):
            return group
    return None


def noise_breakdown(vectors, frequency, groups=DEFAULT_GROUPS, subparts=DEFAULT_SUBPARTS,
                    order=DEFAULT_ORDER, rs=RS, source="noise plot"):
    """NF and its shares at one frequency of a noise1 plot.

    The shares are referred to the input and normalised to 4 k T0 Rs, so
    they add up to F - 1. Every group in order is reported, plus other.
    """
    freqs   = need(vectors, "frequency", source)
    inoise  = need(vectors, "inoise_spectrum", source)
    onoise  = need(vectors, "onoise_spectrum", source)
    index   = at_frequency(freqs, frequency, source)

    s_in    = inoise[index] ** 2
    s_out   = onoise[index] ** 2
    if not s_in > 0 or not s_out > 0:
        raise MeasurementError(f"{source}: noise density is zero at {freqs[index]:.6g} Hz")
    gain2   = s_out / s_in
    scale   = 1.0 / (gain2 * 4.0 * BOLTZMANN * T0 * rs)
    factor  = float(1.0 + s_in / (4.0 * BOLTZMANN * T0 * rs))

    totals, parts = split_entries(vectors)
    if not totals:
        raise MeasurementError(f"{source}: no per-device noise entries; "
                               "run .noise with pts_per_summary 1 and write the noise1 plot")

    # device totals
    power   = {}
    members = {}
    for name in totals:
        group = first_match(name, groups) or OTHER
        power[group] = power.get(group, 0.0) + vectors[name][index] ** 2
        members.setdefault(group, []).append(name)
    total_power = sum(vectors[name][index] ** 2 for name in totals)
    if abs(total_power - s_out) > SUM_TOLERANCE * s_out:
        raise MeasurementError(
            f"{source}: device totals add to {total_power:.6g} V^2/Hz, "
            f"onoise_spectrum^2 is {s_out:.6g} V^2/Hz")

    # sub-parts moved to another group
    for name, owner in parts.items():
        group = first_match(name, subparts)
        if group is None:
            continue
        if owner is None:
            raise MeasurementError(f"{source}: sub-part {name} has no device total in the plot")
        value = vectors[name][index] ** 2
        power[group] = power.get(group, 0.0) + value
        owner_group = first_match(owner, groups) or OTHER
        power[owner_group] -= value
        members.setdefault(group, []).append(name)

    shares = {group: 0.0 for group in order}
    shares[OTHER] = 0.0
    for group, value in power.items():
        shares[group] = float(value * scale)

    return NoiseBreakdown(frequency=float(freqs[index]), factor=factor,
                          nf_db=float(10.0 * np.log10(factor)), shares=shares,
                          members=members)


def at_frequency(freqs, frequency, source="noise plot", tolerance=1e-6):
    """Index of the point at frequency, which must be in the sweep."""
    freqs = np.asarray(freqs, dtype=float)
    index = int(np.argmin(np.abs(freqs - frequency)))
    if abs(freqs[index] - frequency) > tolerance * frequency:
        swept = ", ".join(f"{value:.6g}" for value in freqs[:5])
        raise MeasurementError(f"{source}: no point at {frequency:.6g} Hz (sweep starts {swept})")
    return index
