from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from towba import touchstone
from towba.sparams import db

TRACES = (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"))


def s_parameter_plot(path_s2p, path_png):
    frequency, s = touchstone.read(path_s2p)
    gigahertz = frequency / 1e9

    figure = Figure(figsize=(8, 5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.axvspan(0.1, 3, color="0.92", zorder=0, label="0.1-3 GHz")
    for level in (8, -8):
        axes.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    for (row, column), label in TRACES:
        axes.semilogx(gigahertz, db(s[:, row, column]), label=label)

    axes.set_xlim(0.01, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(Path(path_s2p).name)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path_png, format="png")
