# ----------------------------------------------------------------------------
# datasheet_plots.py: PNG plots of the datasheet
# ----------------------------------------------------------------------------

import io
import math
from itertools import cycle

import matplotlib
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

matplotlib.use("Agg")

import matplotlib.pyplot as plt                              # noqa: E402

from datasheet_curves import (COMPRESSION_LEVELS, DROP_LEVEL, MODES,  # noqa: E402
                              NOMINAL_IREF_UA)
from datasheet_runs import DatasheetError                    # noqa: E402
from gazlna.twoport import BAND_HIGH, BAND_LOW               # noqa: E402

# ---------------------------------------------------------------- plot style

FIGURE_SIZE = (6.4, 4.8)     # inches
DPI         = 100
PALETTE     = 64             # colours of the saved PNG
COLOURS     = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown"]
BAND_SHADE  = "0.88"

plt.rcParams.update({"font.size": 8, "legend.fontsize": 7,
                     "lines.linewidth": 1.1, "axes.grid": True, "grid.color": "0.9",
                     "grid.linewidth": 0.6})

# ---------------------------------------------------------------- two tones

FIT_HOLDS_DB     = 1.0                               # model against transistors, one tone
TWO_TONE_PEAK_DB = 20.0 * math.log10(2.0)            # two equal tones peak at twice one


def fit_limit(tones, high):
    """One-tone level up to which the model's gain stays within FIT_HOLDS_DB of the transistors'.

    Both gains are taken relative to their own value at the lowest level of
    the compression bench, so the limit judges the Taylor fit of M1 and not
    the model's small-signal gain. The crossing is interpolated between
    levels; where the fit holds at every level, the highest level is given.
    """
    levels = high["level_dbm"]
    if levels[0] < tones["tone_dbm"][0] or levels[-1] > tones["tone_dbm"][-1]:
        raise DatasheetError("the model's tone levels do not span the compression bench's")
    model_gain = np.interp(levels, tones["tone_dbm"], tones["one_tone_dbv"] - tones["tone_dbm"])
    miss = np.abs((model_gain - model_gain[0]) - (high["gain_db"] - high["gain_db"][0]))
    beyond = np.nonzero(miss > FIT_HOLDS_DB)[0]
    if beyond.size == 0:
        return float(levels[-1])
    k = int(beyond[0])                  # miss[0] is zero by construction
    fraction = (FIT_HOLDS_DB - miss[k - 1]) / (miss[k] - miss[k - 1])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


def intercept(tone_dbm, fundamental_dbv, iip3_dbm):
    """Output per tone at the intercept, on the slope-1 line through a point."""
    return fundamental_dbv + (iip3_dbm - tone_dbm)


# ---------------------------------------------------------------- figures

def new_figure(panels):
    figure, axes = plt.subplots(panels, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, list(axes[:, 0])


def mark_band(axis):
    axis.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color=BAND_SHADE, lw=0, zorder=0)


def top_legend(figure, axis, columns):
    handles, labels = axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=columns, frameon=False)


def finish(figure, source, path, legend=True):
    lines = source.count("\n") + 1
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03 * lines, 1, 0.95 if legend else 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Line plots hold few colours, so a palette image is about a third of
    # the size of matplotlib's RGBA one with no visible loss.
    image = Image.open(buffer).convert("RGB").quantize(
        colors=PALETTE, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngInfo()
    info.add_text("Software", "scripts/datasheet.py")
    info.add_text("Source", source.replace("\n", "; "))
    image.save(path, optimize=True, pnginfo=info)


def plot_match(curves, low, source, path):
    """S11 and S21 of both modes, high gain solid and low gain dashed."""
    figure, (top, bottom) = new_figure(2)
    for colour, corner in zip(cycle(COLOURS), curves):
        for data, style in ((curves[corner], "-"), (low[corner], "--")):
            top.plot(data["frequency_ghz"], data["s11_db"], color=colour, ls=style,
                     label=corner if style == "-" else None)
            bottom.plot(data["frequency_ghz"], data["s21_db"], color=colour, ls=style)
    top.plot([], [], color="0.3", label="high gain")
    top.plot([], [], color="0.3", ls="--", label="low gain")
    for axis in (top, bottom):
        mark_band(axis)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
    top.set_ylabel("S11, port 2 open (dB)")
    bottom.set_ylabel("S21, port 2 at 50 ohm (dB)")
    bottom.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    top_legend(figure, top, len(curves) + 2)
    finish(figure, source, path)


def plot_noise_gain(bands, low, source, path):
    """NF and gain over the band, high gain on the left and low gain on the right."""
    figure, axes = plt.subplots(2, 2, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    for column, (mode, data_of) in enumerate((("high gain", bands), ("low gain", low))):
        top, bottom = axes[0, column], axes[1, column]
        for colour, (corner, data) in zip(cycle(COLOURS), data_of.items()):
            top.plot(data["frequency_ghz"], data["transistor_nf_db"], color=colour,
                     label=corner if column == 0 else None)
            top.plot(data["frequency_ghz"], data["model_nf_db"], color=colour, ls="--")
            bottom.plot(data["frequency_ghz"], data["transistor_gain_db"], color=colour)
            bottom.plot(data["frequency_ghz"], data["model_gain_db"], color=colour, ls="--")
        top.set_title(mode, fontsize=8)
        for axis in (top, bottom):
            mark_band(axis)
            axis.set_xlim(2.3, 2.6)
        bottom.set_xlabel("frequency (GHz)")
    axes[0, 0].plot([], [], color="0.3", label="transistors")
    axes[0, 0].plot([], [], color="0.3", ls="--", label="model")
    axes[0, 0].set_ylabel("noise figure (dB)")
    axes[1, 0].set_ylabel("voltage gain, rfin to rfout (dB)")
    top_legend(figure, axes[0, 0], len(bands) + 2)
    finish(figure, source + "\nband 2.40 to 2.48 GHz shaded", path)


def plot_two_tone(tones, points, model_iip3_dbm, one_tone, limit, source, path):
    """Model and iip3 bench two tones, with the transistors' one tone beside them.

    The model's curves stop where two tones reach the peak gate swing of one
    tone at the fit limit, 6 dB below it, and are left out with no limit.
    """
    figure, (axis,) = new_figure(1)
    lo, hi = points["lo"], points["hi"]
    bench_out = intercept(lo.pin_dbm, lo.fund_db, lo.iip3_dbm)
    model_out = intercept(tones["tone_dbm"][0], tones["fundamental_dbv"][0], model_iip3_dbm)

    if limit is not None:
        held = tones["tone_dbm"] <= limit - TWO_TONE_PEAK_DB + 1e-9
        single = tones["tone_dbm"] <= limit + 1e-9
        axis.plot(tones["tone_dbm"][held], tones["fundamental_dbv"][held], color="tab:blue",
                  label="fundamental, model")
        axis.plot(tones["tone_dbm"][held], tones["im3_dbv"][held], color="tab:red",
                  label="IM3, model")
        axis.plot(tones["tone_dbm"][single], tones["one_tone_dbv"][single], color="tab:green",
                  ls="--", label="one tone, model")
        axis.axvline(limit, color="tab:green", lw=0.8, ls=":",
                     label=f"model within {FIT_HOLDS_DB:g} dB of the transistors' one-tone "
                           f"gain up to {limit:.1f} dBm")
    if one_tone is not None:
        axis.plot(one_tone["level_dbm"], 20.0 * np.log10(one_tone["swing_rfout_v"]), "^-",
                  color="tab:green", ms=3.5, mfc="white",
                  label="one tone, transistors (peak swing, compression bench)")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.fund_db, hi.fund_db], "o", color="tab:blue",
              mfc="white", label="fundamental, iip3 bench")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.im3_db, hi.im3_db], "s", color="tab:red",
              mfc="white", label="IM3, iip3 bench")
    axis.plot([lo.pin_dbm, lo.iip3_dbm, lo.pin_dbm], [lo.fund_db, bench_out, lo.im3_db], ":",
              color="0.3", label="slopes 1 and 3 from the lower bench level")
    axis.plot(lo.iip3_dbm, bench_out, "x", color="black", ms=7, mew=1.5,
              label=f"IIP3 {lo.iip3_dbm:.2f} dBm, iip3 bench")
    axis.plot(model_iip3_dbm, model_out, "+", color="black", ms=9, mew=1.5,
              label=f"IIP3 {model_iip3_dbm:.2f} dBm, model, extrapolated")

    axis.set_xlim(tones["tone_dbm"][0], max(tones["tone_dbm"][-1], lo.iip3_dbm, model_iip3_dbm) + 2)
    axis.set_xlabel("available input power per tone (dBm), tones at 2.44 and 2.45 GHz, tt, "
                    "high gain")
    axis.set_ylabel("output per tone at rfout (dBV, peak)")
    axis.legend(loc="lower right")
    finish(figure, source, path, legend=False)


def plot_compression(found, missing, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), found.items()):
        for mode, style in zip(MODES, ("-", "--")):
            top.plot(data[mode]["level_dbm"], data[mode]["gain_db"], color=colour, ls=style,
                     marker=".", ms=3, label=corner if mode == MODES[0] else None)
            bottom.plot(data[mode]["level_dbm"], data[mode]["vds_m1_min_v"], color=colour,
                        ls=style, marker=".", ms=3)
    top.plot([], [], color="0.3", label="high gain")
    top.plot([], [], color="0.3", ls="--", label="low gain")
    for axis in (top, bottom):
        axis.axvline(DROP_LEVEL, color="black", lw=0.8, ls=":")
        axis.set_xlim(COMPRESSION_LEVELS[0], COMPRESSION_LEVELS[-1])
    top.set_ylabel("one-tone gain (dB)")
    bottom.set_ylabel("least VDS of M1 (V)")
    bottom.set_xlabel("available input power, one tone at 2.44 GHz (dBm), -20 dBm dotted")
    if missing:
        source += f"\ncompression bench not run at {', '.join(missing)}"
    if not found:
        top.text(0.5, 0.5, "compression bench not run", transform=top.transAxes, ha="center")
    top_legend(figure, top, len(found) + 2)
    finish(figure, source, path)


def plot_stability(curves, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), curves.items()):
        top.plot(data["frequency_ghz"], data["k"], color=colour, label=corner)
        bottom.plot(data["frequency_ghz"], data["delta"], color=colour)
    for axis in (top, bottom):
        mark_band(axis)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
        axis.axhline(1.0, color="black", lw=0.9, ls="--")
    top.set_yscale("log")
    top.set_ylabel("Rollett K (K = 1 dashed)")
    bottom.set_ylabel("abs(delta) (1 dashed)")
    bottom.set_ylim(0, 1.1)
    bottom.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    top_legend(figure, top, len(curves))
    finish(figure, source, path)


def plot_tradeoff(sizings, source, path):
    """Noise figure and gain against supply power, one curve a sizing."""
    figure, (top, bottom) = new_figure(2)
    for colour, (name, data) in zip(cycle(COLOURS), sizings.items()):
        nominal = data["nominal"]
        for axis, column in ((top, "nf_db"), (bottom, "gain_db")):
            axis.plot(data["power_mw"], data[column], color=colour, marker=".", ms=4,
                      label=name if axis is top else None)
            axis.plot(data["power_mw"][nominal], data[column][nominal], "o", color=colour,
                      mfc="white", ms=6)
    top.plot([], [], "o", color="0.3", mfc="white", ls="none",
             label=f"nominal iref, {NOMINAL_IREF_UA:g} uA")
    irefs = np.concatenate([data["iref_ua"] for data in sizings.values()])
    top.set_ylabel("noise figure (dB)")
    bottom.set_ylabel("gain against v(rfin) (dB)")
    bottom.set_xlabel(f"supply power (mW), iref from {irefs.min():g} to {irefs.max():g} uA, "
                      "tt, high gain")
    top_legend(figure, top, len(sizings) + 1)
    finish(figure, source, path)
