import io
import math

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullLocator

from .text import table

COLOURS = {
    ("grinv_2", "rise"): ("blue", (31, 78, 200)), ("grinv_2", "fall"): ("sky blue", (86, 180, 233)),
    ("sg13g2_inv_1", "rise"): ("red", (200, 30, 30)), ("sg13g2_inv_1", "fall"): ("orange", (235, 140, 20)),
    ("sg13g2_buf_1", "rise"): ("green", (0, 130, 60)), ("sg13g2_buf_1", "fall"): ("purple", (140, 70, 180)),
}
PLOT_CORNER = "tt"
PLOT_INCHES, PLOT_DPI = (6.4, 4.0), 100  # 640 by 400 pixels


def ticks(low, high, log):
    if log:
        decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
        values = [m * 10 ** d for d in decades for m in (1, 2, 5) if m * 10 ** d <= 10 ** decades[-1]]
        values = [v for v in values if v >= 10 ** decades[0]]
    else:
        step = next(m * 10 ** d for d in range(-3, 6) for m in (1, 2, 5) if m * 10 ** d >= high / 6)
        values = [k * step for k in range(math.ceil(high / step) + 1)]
    return [(v, f"{v:g}") for v in values]


def plot(found):
    """The delay plot as PNG bytes, and the rows of its legend."""
    figure = Figure(figsize=PLOT_INCHES, dpi=PLOT_DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    lines, loads, delays = [], [], []
    for key, points in found["curves"].items():
        colour_name, colour = COLOURS[key]
        x = [load * 1000 for load, _ in points]
        y = [delay * 1000 for _, delay in points]
        axes.plot(x, y, color=[part / 255 for part in colour], marker="o", markersize=4, linewidth=1.5)
        loads += x
        delays += y
        run = "make lib" if key[0] == found["cell"] else "make kit"
        lines.append((colour_name, f"{key[0]}, {key[1]} ({run})"))

    # axes and grid
    axes.set_xscale("log")
    x_ticks, y_ticks = ticks(min(loads), max(loads), True), ticks(0, max(delays), False)
    axes.set_xticks([value for value, _ in x_ticks], [label for _, label in x_ticks])
    axes.xaxis.set_minor_locator(NullLocator())
    axes.set_yticks([value for value, _ in y_ticks], [label for _, label in y_ticks])
    axes.set_xlim(x_ticks[0][0], x_ticks[-1][0])
    axes.set_ylim(y_ticks[0][0], y_ticks[-1][0])
    axes.grid(True, color="0.87", linewidth=0.8)
    axes.set_axisbelow(True)
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("delay (ps)")

    # no Software entry, which names the matplotlib version, so the file holds the image alone
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    return image.getvalue(), lines


def plot_section(found, image_name, legend):
    point = found["point"]
    return ["## Delay against load", "", f"![Delay against load at {PLOT_CORNER}]({image_name})", "",
            f"The plot gives the rise and fall delay at {PLOT_CORNER} with a {point['slew_ns'] * 1000:g} ps input "
            "transition over the load points of each cell's table. The load axis is logarithmic.", "",
            *table(("colour", "series"), legend), ""]
