import math
import struct
import zlib

import numpy as np

WHITE, BLACK, GREY, LIGHT = (255, 255, 255), (0, 0, 0), (128, 128, 128), (222, 222, 222)

# FONT
# Rows of 5 pixels, top to bottom, most significant bit on the left.
GLYPHS = {
    "0": (14, 17, 19, 21, 25, 17, 14), "1": (4, 12, 4, 4, 4, 4, 14), "2": (14, 17, 1, 2, 4, 8, 31),
    "3": (31, 2, 4, 2, 1, 17, 14), "4": (2, 6, 10, 18, 31, 2, 2), "5": (31, 16, 30, 1, 1, 17, 14),
    "6": (6, 8, 16, 30, 17, 17, 14), "7": (31, 1, 2, 4, 8, 8, 8), "8": (14, 17, 17, 14, 17, 17, 14),
    "9": (14, 17, 17, 15, 1, 2, 12), "a": (0, 0, 14, 1, 15, 17, 15), "d": (1, 1, 13, 19, 17, 17, 15),
    "e": (0, 0, 14, 17, 31, 16, 14), "f": (6, 9, 8, 28, 8, 8, 8), "F": (31, 16, 16, 30, 16, 16, 16),
    "l": (12, 4, 4, 4, 4, 4, 14), "o": (0, 0, 14, 17, 17, 17, 14), "p": (0, 0, 30, 17, 30, 16, 16),
    "s": (0, 0, 14, 16, 14, 1, 30), "y": (0, 0, 17, 17, 15, 1, 14), "(": (2, 4, 8, 8, 8, 4, 2),
    ")": (8, 4, 2, 2, 2, 4, 8), ".": (0, 0, 0, 0, 0, 12, 12), "-": (0, 0, 0, 31, 0, 0, 0), " ": (0,) * 7,
}
ADVANCE = 6


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), WHITE, np.uint8)

    @property
    def width(self):
        return self.pixels.shape[1]

    @property
    def height(self):
        return self.pixels.shape[0]

    def dot(self, x, y, colour, size=1):
        x0, y0 = int(round(x)) - (size - 1) // 2, int(round(y)) - (size - 1) // 2
        x1, y1 = max(x0 + size, 0), max(y0 + size, 0)
        self.pixels[max(y0, 0):y1, max(x0, 0):x1] = colour

    def line(self, x0, y0, x1, y1, colour, size=1):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for x, y in zip(np.linspace(x0, x1, steps), np.linspace(y0, y1, steps)):
            self.dot(x, y, colour, size)

    def text(self, x, y, words, colour=BLACK):
        for k, char in enumerate(words):
            if char not in GLYPHS:
                raise ValueError(f"the plot font has no glyph for {char!r}")
            for row, bits in enumerate(GLYPHS[char]):
                for column in range(5):
                    if bits >> (4 - column) & 1:
                        self.dot(x + k * ADVANCE + column, y + row, colour)

    def png(self):
        raw = np.concatenate([np.zeros((self.height, 1), np.uint8), self.pixels.reshape(self.height, -1)], axis=1)
        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)
        return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw.tobytes(), 9))
                + chunk(b"IEND", b""))


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


# CHART
def chart(series, x_ticks, y_ticks, x_title, y_title, log_x=False, size=(480, 320)):
    """Series as (points, colour) on axes spanning the first and last tick; ticks are (value, label)."""
    canvas = Canvas(*size)
    left, right, top, bottom = 46, size[0] - 14, 22, size[1] - 36
    scale_x = math.log10 if log_x else float
    x_low, x_high = scale_x(x_ticks[0][0]), scale_x(x_ticks[-1][0])
    y_low, y_high = y_ticks[0][0], y_ticks[-1][0]

    def at(x, y):
        return (left + (scale_x(x) - x_low) / (x_high - x_low) * (right - left),
                bottom - (y - y_low) / (y_high - y_low) * (bottom - top))

    # grid and tick labels
    for value, label in x_ticks:
        x, _ = at(value, y_low)
        canvas.line(x, top, x, bottom, LIGHT)
        canvas.text(x - len(label) * ADVANCE / 2, bottom + 6, label)
    for value, label in y_ticks:
        _, y = at(x_ticks[0][0], value)
        canvas.line(left, y, right, y, LIGHT)
        canvas.text(left - 6 - len(label) * ADVANCE, y - 3, label)
    canvas.line(left, top, left, bottom, GREY)
    canvas.line(left, bottom, right, bottom, GREY)
    canvas.text((left + right - len(x_title) * ADVANCE) / 2, bottom + 20, x_title)
    canvas.text(left - 6 - len(y_title) * ADVANCE / 2, top - 14, y_title)

    # series
    for points, colour in series:
        placed = [at(x, y) for x, y in points]
        for (x0, y0), (x1, y1) in zip(placed, placed[1:]):
            canvas.line(x0, y0, x1, y1, colour, size=2)
        for x, y in placed:
            canvas.dot(x, y, colour, size=5)
    return canvas
