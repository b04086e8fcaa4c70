"""Datasheet plots.

The plots of the datasheet (scripts/datasheet.py): matplotlib, 800 x 500 px PNG files. Each function
takes data that the generator read from a sign-off run's own output files and writes one picture,
which names that run in its corner (run); none of them computes a figure that the datasheet prints.
"""
import io

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency: no package beyond matplotlib)

SIZE = (8.0, 5.0)   # inches at DPI: 800 x 500 px
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
RANGE_WORDS = {"lo": "low range (16 uA)", "hi": "high range (64 uA)"}


def _colour(corner, i):
    return CORNER_COLOURS.get(corner, f"C{i % 10}")


def _save(fig, path, run):
    """800 x 500 px with the run named at the bottom right, reduced to 64 colours (a few tens of kB
    for line plots)."""
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.text(0.995, 0.005, run, ha="right", va="bottom", fontsize=6, color="0.35")
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    with Image.open(buf) as im:
        im.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def linearity(path, rng, runs, dnl_limit, inl_limit, run):
    """DNL and endpoint INL against code, one line per mismatch run. runs: [(seed, dnl[255], inl[256])]."""
    fig, (ax_dnl, ax_inl) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for seed, dnl, inl in runs:
        ax_dnl.plot(np.arange(len(dnl)), dnl, lw=0.6, alpha=0.6)
        ax_inl.plot(np.arange(len(inl)), inl, lw=0.6, alpha=0.6)
    for ax, limit, what in ((ax_dnl, dnl_limit, "DNL (LSB)"), (ax_inl, inl_limit, "INL (LSB)")):
        if limit is not None:
            for sign in (-1, 1):
                ax.axhline(sign * limit, color="k", ls="--", lw=0.8)
        ax.set_ylabel(what)
        ax.grid(alpha=0.3)
    ax_inl.set_xlabel("code")
    ax_inl.set_xlim(0, 255)
    ax_dnl.set_title(f"{RANGE_WORDS[rng]}: {len(runs)} mismatch runs at tt, unit array extracted "
                     f"(dashed: limits)", fontsize=10)
    _save(fig, path, run)


def compliance(path, corner, volts, amps, lsb, limit, run):
    """Output current against output voltage (code 255, high range), as its move from the 0 V value."""
    fig, ax = plt.subplots(figsize=SIZE)
    move = (np.asarray(amps) - amps[0]) / lsb
    ax.plot(volts, move, "o-", color=_colour(corner, 0), ms=4,
            label=f"{corner}: I(0 V) = {amps[0] * 1e6:.3f} uA")
    if limit is not None:
        for sign in (-1, 1):
            ax.axhline(sign * limit, color="k", ls="--", lw=0.8)
    top = max(np.max(np.abs(move)) * 1.5, 1e-3)
    if limit is not None and top < limit:
        ax.text(0.01, 0.02, f"limit +-{limit:g} LSB is off this scale", transform=ax.transAxes,
                fontsize=8)
    ax.set_ylim(-top, top)
    ax.set_xlabel("output voltage (V)")
    ax.set_ylabel("I(V) - I(0 V)  (LSB = 251.0 nA)")
    ax.set_title("high range, code 255, trimmed at 27 C: output current against output voltage",
                 fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    _save(fig, path, run)


def settling(path, steps, band, run):
    """The 127 to 128 step: steps = {rng: [(corner, t_s, out_lsb, ideal_lsb)]}, each current less I128 in
    LSB, time from the input edge. band: the settling band (LSB)."""
    ranges = [r for r in ("lo", "hi") if steps.get(r)]
    fig, axes = plt.subplots(1, len(ranges), figsize=SIZE, sharey=True, squeeze=False)
    for ax, rng in zip(axes[0], ranges):
        for i, (corner, t, out, ideal) in enumerate(steps[rng]):
            ax.plot(np.asarray(t) * 1e9, out, color=_colour(corner, i), lw=1.0, label=corner)
        corner, t, out, ideal = steps[rng][0]
        ax.plot(np.asarray(t) * 1e9, ideal, color="k", lw=0.8, ls=":",
                label=f"ideal current step into the load ({corner})")
        for sign in (-1, 1):
            ax.axhline(sign * band, color="k", ls="--", lw=0.6)
        ax.set_xlim(-20, 110)
        ax.set_xticks(range(-20, 101, 20))
        ax.set_xlabel("time from the input edge (ns)")
        ax.set_title(RANGE_WORDS[rng], fontsize=10)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylabel("output current - I(128)  (LSB)")
    fig.suptitle(f"code 127 to 128, trimmed at 27 C (dashed: +-{band:g} LSB)", fontsize=10)
    _save(fig, path, run)


def trim_walk(path, walks, laws, lsb_percent, run):
    """Full-scale error against trim code at 27 C or at the corner: laws = {rng: [(corner, codes,
    error in % of nominal)]}, the 64-code curves of the trim-law bench at each corner's own
    temperature; walks = {rng: [(corner, {code: error in %}, chosen_code, untrimmed_code)]}, the codes
    that the trim search simulated at 27 C. lsb_percent: 1 LSB in % of full scale."""
    ranges = [r for r in ("lo", "hi") if walks.get(r) or laws.get(r)]
    fig, axes = plt.subplots(1, len(ranges), figsize=SIZE, sharey=True, squeeze=False)
    for ax, rng in zip(axes[0], ranges):
        for i, (corner, codes, err) in enumerate(laws.get(rng, [])):
            ax.plot(codes, err, "-", color=_colour(corner, i), lw=1.0, label=f"{corner}: all codes")
        for i, (corner, errors, chosen, untrimmed) in enumerate(walks.get(rng, [])):
            codes = sorted(errors)
            colour = _colour(corner, i)
            ax.plot(codes, [errors[code] for code in codes], "o", color=colour, ms=4, mec="k", mew=0.4,
                    label=f"{corner}: trim search, 27 C")
            ax.plot([chosen], [errors[chosen]], "s", mfc="none", mec=colour, ms=10)
        ax.axhspan(-lsb_percent, lsb_percent, color="0.85", zorder=0)
        untrimmed_codes = [walk[3] for walk in walks.get(rng, [])]
        if untrimmed_codes:
            ax.axvline(untrimmed_codes[0], color="grey", lw=0.6, ls="--")
        ax.set_xlim(-1, 64)
        ax.set_xlabel("trim code" + (" (dashed: the untrimmed code)" if untrimmed_codes else ""))
        ax.set_title(RANGE_WORDS[rng], fontsize=10)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    axes[0][0].set_ylabel("full-scale error (% of nominal)")
    words = []
    if laws:
        words.append("lines: every trim code")
    if walks:
        words.append("dots: the codes the trim search simulated; squares: the code kept")
    fig.suptitle("full scale at code 255 (grey: +-1 LSB)\n" + "; ".join(words), fontsize=9)
    _save(fig, path, run)


def powerup(path, ramps, run):
    """Power-up against time, one column a supply ramp: ramps = {ramp words: [(rng, t_s, vdd, ready,
    out_lsb)]}, the supply and ready (top) and the output current in LSB of its range (bottom)."""
    fig, axes = plt.subplots(2, len(ramps), figsize=SIZE, sharex="col", squeeze=False)
    for col, (words, curves) in enumerate(ramps.items()):
        top, bottom = axes[0][col], axes[1][col]
        scale, unit = (1e3, "ms") if max(np.max(c[1]) for c in curves) > 1e-3 else (1e6, "us")
        for i, (rng, t, vdd, ready, out) in enumerate(curves):
            colour = f"C{i}"
            if i == 0:
                top.plot(t * scale, vdd, color="k", lw=1.0, label="vdd")
            top.plot(t * scale, ready, color=colour, lw=1.0, ls="--", label=f"ready, {RANGE_WORDS[rng]}")
            bottom.plot(t * scale, out, color=colour, lw=1.0, label=RANGE_WORDS[rng])
        top.set_title(f"{words} supply ramp from 0 V, tt", fontsize=10)
        top.set_ylabel("V")
        bottom.set_ylabel("output current (LSB of the range)")
        bottom.set_xlabel(f"time ({unit})")
        for ax in (top, bottom):
            ax.grid(alpha=0.3)
            ax.legend(fontsize=7, loc="lower right")
    fig.suptitle("power-up, code 255 in the controller's sequence, trim 28", fontsize=10)
    _save(fig, path, run)
