"""Plots of the closed-loop model."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402


def plot_trace(path, title, trace, conditions):
    """VOUT, EN_T and both codes against time, one panel each."""
    time_us = [moment * 1e-3 for moment in trace["time_ns"]]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(10, 7),
                                                 gridspec_kw={"height_ratios": [3, 1, 2]})

    # Draw VOUT with its thresholds
    top.plot(time_us, [value * 1e3 for value in trace["vout"]], color="tab:blue", linewidth=0.8)
    for level, name, style in ((conditions.vrefh, "VREFH", "--"), (conditions.vref, "VREF", "-"),
                               (conditions.vrefl, "VREFL", "--")):
        top.axhline(level * 1e3, color="grey", linestyle=style, linewidth=0.7)
        top.text(time_us[-1], level * 1e3, f" {name}", va="center", fontsize=8, color="grey")
    top.set_ylabel("VOUT (mV)")
    top.set_title(title)

    # Draw EN_T
    middle.step(time_us, trace["en_t"], where="post", color="tab:red", linewidth=0.8)
    middle.set_ylim(-0.2, 1.2)
    middle.set_yticks([0, 1])
    middle.set_ylabel("EN_T")

    # Draw the codes
    bottom.step(time_us, trace["coarse_on"], where="post", color="tab:green", linewidth=0.8,
                label="coarse switches on")
    other = bottom.twinx()
    other.step(time_us, trace["fine"], where="post", color="tab:purple", linewidth=0.8, label="fine code")
    bottom.set_ylabel("coarse", color="tab:green")
    other.set_ylabel("fine", color="tab:purple")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_points(path, title, xlabel, points, limit_mv):
    """Mean VOUT error of each sweep point or draw, with the limits."""
    figure, axes = plt.subplots(figsize=(8, 4))
    for label, xs, ys, marker in points:
        axes.plot(xs, ys, marker, label=label)
    for level in (-limit_mv, limit_mv):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("mean VOUT error (mV)")
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
