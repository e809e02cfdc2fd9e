"""Line plots drawn as layout shapes and rendered by KLayout, so that the figures need no plotting package."""

import math
import os
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

COLOURS = (0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x17becf)
INK = 0x000000
GRID = 0xd0d0d0

WIDTH = 160.0
HEIGHT = 100.0
TEXT = 3.2


class Axis:
    def __init__(self, low, high, log=False, label="", ticks=None):
        if not high > low or (log and low <= 0):
            raise ValueError(f"axis range {low} to {high} is empty or not positive on a log scale")
        self.low, self.high, self.log, self.label = low, high, log, label
        self.ticks = ticks if ticks is not None else self.default_ticks()

    def default_ticks(self):
        if self.log:
            first, last = math.ceil(math.log10(self.low) - 1e-9), math.floor(math.log10(self.high) + 1e-9)
            return [10.0 ** power for power in range(first, last + 1)]
        step = 10 ** math.floor(math.log10((self.high - self.low) / 4))
        for factor in (1, 2, 5, 10):
            if (self.high - self.low) / (step * factor) <= 8:
                step *= factor
                break
        start = math.ceil(self.low / step - 1e-9)
        return [step * k for k in range(start, int(math.floor(self.high / step + 1e-9)) + 1)]

    def place(self, value, length):
        if self.log:
            if value <= 0:
                raise ValueError(f"{value} cannot be placed on a log axis")
            share = (math.log10(value) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        else:
            share = (value - self.low) / (self.high - self.low)
        return share * length


def tick_text(value, log):
    if log:
        power = round(math.log10(value))
        return "1" if power == 0 else ("10" if power == 1 else f"1E{power}")
    return f"{value:g}"


class Plot:
    def __init__(self, x, y, title=""):
        self.x, self.y, self.title = x, y, title
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("plot")
        self.layers = {}
        self.font = db.TextGenerator.default_generator()
        self.legend = []
        self.frame()

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def write(self, text, x, y, colour=INK, size=TEXT, align="left", rotate=False):
        region = self.font.text(text.upper(), self.layout.dbu, size / 0.8)
        box = region.bbox()
        shift = {"left": 0, "centre": -box.width() // 2, "right": -box.width()}[align]
        region.move(shift, -box.height() // 2)
        if rotate:
            region.transform(db.Trans(db.Trans.R90))
        region.move(round(x / self.layout.dbu), round(y / self.layout.dbu))
        self.top.shapes(self.layer(colour)).insert(region)

    def line(self, points, colour=INK, width=0.3):
        self.top.shapes(self.layer(colour)).insert(db.DPath([db.DPoint(*point) for point in points], width))

    def frame(self):
        for value in self.x.ticks:
            at = self.x.place(value, WIDTH)
            self.line([(at, 0), (at, HEIGHT)], GRID, 0.15)
            self.write(tick_text(value, self.x.log), at, -4, align="centre")
        for value in self.y.ticks:
            at = self.y.place(value, HEIGHT)
            self.line([(0, at), (WIDTH, at)], GRID, 0.15)
            self.write(tick_text(value, self.y.log), -2, at, align="right")
        self.line([(0, 0), (WIDTH, 0), (WIDTH, HEIGHT), (0, HEIGHT), (0, 0)], INK, 0.35)
        self.write(self.x.label, WIDTH / 2, -10, align="centre")
        self.write(self.y.label, -14, HEIGHT / 2, align="centre", rotate=True)
        if self.title:
            self.write(self.title, WIDTH / 2, HEIGHT + 5, size=TEXT * 1.15, align="centre")

    def inside(self, x, y):
        return self.x.low <= x <= self.x.high and self.y.low <= y <= self.y.high

    def series(self, points, colour, label="", dashed=False, markers=False):
        """Points outside the axes are dropped, and the line is broken where they were."""
        runs, current = [], []
        for x, y in points:
            if self.inside(x, y):
                current.append((self.x.place(x, WIDTH), self.y.place(y, HEIGHT)))
            elif current:
                runs.append(current)
                current = []
        if current:
            runs.append(current)
        if not runs:
            raise ValueError(f"no point of '{label}' lies inside the axes")
        for run in runs:
            for piece in (dashes(run) if dashed else [run]):
                self.line(piece, colour, 0.45)
            if markers:
                for x, y in run:
                    box = db.DBox(x - 0.9, y - 0.9, x + 0.9, y + 0.9)
                    self.top.shapes(self.layer(colour)).insert(db.DPolygon.ellipse(box, 24))
        if label:
            self.legend.append((label, colour, dashed))

    def mark(self, value, label, colour=INK):
        at = self.x.place(value, WIDTH)
        for piece in dashes([(at, 0), (at, HEIGHT)], 1.2, 0.8):
            self.line(piece, colour, 0.25)
        self.write(label, at + 1.5, HEIGHT - 4, colour, TEXT * 0.85)

    def level(self, value, label, colour=INK):
        at = self.y.place(value, HEIGHT)
        for piece in dashes([(0, at), (WIDTH, at)], 1.2, 0.8):
            self.line(piece, colour, 0.25)
        self.write(label, 1, at + 2.2, colour, TEXT * 0.85)

    def entry(self, label, colour=INK, dashed=False):
        self.legend.append((label, colour, dashed))

    def key(self, x, y, columns=1, pitch=40):
        """Legend entries from (x, y) in plot units, top left, filled down and then across."""
        rows = math.ceil(len(self.legend) / columns)
        for index, (label, colour, dashed) in enumerate(self.legend):
            left = x + (index // rows) * pitch
            at = y - (index % rows) * 5
            sample = [(left, at), (left + 8, at)]
            for piece in (dashes(sample) if dashed else [sample]):
                self.line(piece, colour, 0.45)
            self.write(label, left + 10, at, colour, TEXT * 0.85)

    def save(self, path, generator, source, pixels=1200):
        view = lay.LayoutView()
        index = view.show_layout(self.layout, False)
        for colour, layer in self.layers.items():
            properties = lay.LayerPropertiesNode()
            info = self.layout.get_info(layer)
            properties.source = f"{info.layer}/{info.datatype}@{index + 1}"
            properties.fill_color = properties.frame_color = colour
            properties.dither_pattern = 0
            properties.width = 1
            view.insert_layer(view.end_layers(), properties)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("grid-show-ruler", "false")
        view.select_cell(self.top.cell_index(), index)
        view.max_hier()
        box = self.top.dbbox().enlarged(4, 4)
        height = int(pixels * box.height() / box.width())
        view.save_image_with_options(path, pixels, height, 0, 2, 0, box, False)
        stamp(path, f"generated by {generator} from {source}")
        print(f"generated {path} ({os.path.getsize(path)} bytes) by {generator} from {source}")


def dashes(points, dash=2.0, gap=1.2):
    """A polyline in plot units cut into dashes of the given length."""
    pieces, current, drawing, left = [], [points[0]], True, dash
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        done = 0.0
        while length - done > left:
            done += left
            point = (x0 + (x1 - x0) * done / length, y0 + (y1 - y0) * done / length)
            if drawing:
                current.append(point)
                pieces.append(current)
            current = [point]
            drawing = not drawing
            left = dash if drawing else gap
        left -= length - done
        if drawing:
            current.append((x1, y1))
        else:
            current = [(x1, y1)]
    if drawing and len(current) > 1:
        pieces.append(current)
    return pieces


def stamp(path, text):
    """A tEXt chunk after the PNG header that says where the picture comes from."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError(f"{path} is not a PNG written by KLayout")
    body = b"Comment\x00" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])
