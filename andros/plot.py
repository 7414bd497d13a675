import math
from xml.sax.saxutils import escape

import numpy as np

from andros import AndrosError

WIDTH = 640
PANEL_HEIGHT = 220
MARGIN_LEFT = 70
MARGIN_RIGHT = 20
MARGIN_TOP = 30
MARGIN_BOTTOM = 40
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e")


class PlotError(AndrosError):
    pass


def _ticks(low, high, count=5):
    """Round tick values that cover low to high."""
    if high <= low:
        high = low + 1.0
    step = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(step))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * magnitude >= step:
            step = factor * magnitude
            break
    first = math.floor(low / step) * step
    last = math.ceil(high / step) * step
    return list(np.arange(first, last + step / 2, step))


def svg(x, panels, x_label, title, shade=None):
    """Stacked line plots sharing one x axis; panels is a list of (y label, [(name, y values)])."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise PlotError("the x values must be a finite vector of two or more points")
    height = MARGIN_TOP + len(panels) * (PANEL_HEIGHT + MARGIN_BOTTOM)
    inner = WIDTH - MARGIN_LEFT - MARGIN_RIGHT
    x_ticks = _ticks(x.min(), x.max())
    x_low, x_high = x_ticks[0], x_ticks[-1]

    def px(value):
        return MARGIN_LEFT + (value - x_low) / (x_high - x_low) * inner

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{WIDTH}" height="{height}" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="18" text-anchor="middle" font-size="13">{escape(title)}</text>']
    for number, (y_label, series) in enumerate(panels):
        top = MARGIN_TOP + number * (PANEL_HEIGHT + MARGIN_BOTTOM)
        values = np.concatenate([np.asarray(y, dtype=float) for _, y in series]) if series else np.empty(0)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise PlotError(f"panel '{y_label}' has no values or a value that is not finite")
        if any(np.shape(y) != x.shape for _, y in series):
            raise PlotError(f"panel '{y_label}' has a series whose length differs from x")
        y_ticks = _ticks(values.min(), values.max())
        y_low, y_high = y_ticks[0], y_ticks[-1]

        def py(value, top=top, y_low=y_low, y_high=y_high):
            return top + PANEL_HEIGHT - (value - y_low) / (y_high - y_low) * PANEL_HEIGHT

        if shade is not None:
            parts.append(f'<rect x="{px(shade[0]):.1f}" y="{top}" width="{px(shade[1]) - px(shade[0]):.1f}" '
                         f'height="{PANEL_HEIGHT}" fill="#eeeeee"/>')
        for tick in y_ticks:
            parts.append(f'<line x1="{MARGIN_LEFT}" x2="{WIDTH - MARGIN_RIGHT}" y1="{py(tick):.1f}" '
                         f'y2="{py(tick):.1f}" stroke="#dddddd"/>')
            parts.append(f'<text x="{MARGIN_LEFT - 6}" y="{py(tick) + 4:.1f}" text-anchor="end">{tick:.4g}</text>')
        for tick in x_ticks:
            parts.append(f'<line x1="{px(tick):.1f}" x2="{px(tick):.1f}" y1="{top}" y2="{top + PANEL_HEIGHT}" '
                         f'stroke="#dddddd"/>')
            parts.append(f'<text x="{px(tick):.1f}" y="{top + PANEL_HEIGHT + 14}" text-anchor="middle">'
                         f'{tick:.4g}</text>')
        parts.append(f'<rect x="{MARGIN_LEFT}" y="{top}" width="{inner}" height="{PANEL_HEIGHT}" fill="none" '
                     f'stroke="black"/>')
        parts.append(f'<text x="16" y="{top + PANEL_HEIGHT / 2}" text-anchor="middle" '
                     f'transform="rotate(-90 16 {top + PANEL_HEIGHT / 2})">{escape(y_label)}</text>')
        for index, (name, y) in enumerate(series):
            colour = COLOURS[index % len(COLOURS)]
            points = " ".join(f"{px(a):.1f},{py(b):.1f}" for a, b in zip(x, np.asarray(y, dtype=float)))
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
            parts.append(f'<text x="{WIDTH - MARGIN_RIGHT - 6}" y="{top + 14 + 13 * index}" text-anchor="end" '
                         f'fill="{colour}">{escape(name)}</text>')
        parts.append(f'<text x="{MARGIN_LEFT + inner / 2}" y="{top + PANEL_HEIGHT + 30}" '
                     f'text-anchor="middle">{escape(x_label)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
