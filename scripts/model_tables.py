"""Block runs of the real-number model: the probed column, the tables read back from ngspice, and the include."""

import math
import re
from pathlib import Path

ROWS = 16
PROBES = ["RBL", "WBL"] + [f"xc{row}_sn" for row in range(ROWS)]


class BlockError(Exception):
    pass


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", _joined(text))
    if not match:
        raise BlockError(f"the netlist has no subcircuit {name}")
    return match[1].split(), match[2]


def _inline_cells(body, text):
    """A schematic column holds gc_cell instances; write their devices out so that each storage node is a net of the column."""
    if not re.search(r"(?im)^x\S*\s.*\sgc_cell\s*$", body):
        return body
    ports, cell = _subckt(text, "gc_cell")
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if not (words and words[0][0] in "xX" and words[-1].lower() == "gc_cell"):
            lines.append(line)
            continue
        nets = dict(zip((port.lower() for port in ports), words[1:-1]))
        prefix = words[0].lower()
        for device in cell.strip().split("\n"):
            device = re.sub(r"\s*;.*", "", device).strip()
            if not device or device[0] == "*":
                continue
            parts = device.split()
            name, rest = parts[0], parts[1:]
            nodes = [nets.get(part.lower(), f"{prefix}_{part.lower()}") if index < _terminals(rest) else part
                     for index, part in enumerate(rest)]
            lines.append(" ".join([f"{name}_{prefix}", *nodes]))
    return "\n".join(lines)


def _terminals(words):
    """Terminals of a kit instance line: the words before its subcircuit name, which is the first without '=' after the nodes."""
    model = [index for index, word in enumerate(words) if "=" not in word and re.match(r"(?i)(sg13_|cap_|cparasitic|rhigh|rsil|rppd)", word)]
    if not model:
        raise BlockError(f"no kit device in '{' '.join(words)}'")
    return model[0]


def probe_names():
    """Nets of the column that the block decks reach, and the bench node that each becomes."""
    return {"RBL": "rbl", "WBL": "wbl", **{f"xc{row}_sn": f"sn{row}" for row in range(ROWS)}}


def probe_netlist(text):
    """The column as signoff gives it, renamed column_probe, with its bitlines and storage nodes as ports.
    Returns the subcircuit, its own ports and the ports added."""
    ports, body = _subckt(text, "column")
    body = _inline_cells(body, text)
    given = {port.lower() for port in ports}
    extra = []
    for net in PROBES:
        if net.lower() in given:
            continue
        if not re.search(rf"(?i)(?<![\w.]){re.escape(net)}(?![\w.])", body):
            raise BlockError(f"the column has no net {net}")
        extra.append(net)
    return f".subckt column_probe {' '.join(ports + extra)}\n{body.strip()}\n.ends column_probe\n", ports, extra


def probe_slice(text, ports, extra):
    """The macro benches' column slice with its column instance on column_probe, every probed net on its bench node."""
    joined = _joined(text)
    pattern = r"(?im)^xcolumn\s(.*)\scolumn\s*$"
    found = re.findall(pattern, joined)
    if len(found) != 1:
        raise BlockError("the column slice has no single xcolumn instance of column")
    nodes = found[0].split()
    names = {net.lower(): node for net, node in probe_names().items()}
    if len(nodes) != len(ports):
        raise BlockError(f"the column slice gives column {len(nodes)} nodes for its {len(ports)} ports")
    for port, node in zip(ports, nodes):
        if port.lower() in names and node.lower() != names[port.lower()]:
            joined = re.sub(rf"(?i)(?<![\w.]){re.escape(node)}(?![\w.])", names[port.lower()], joined)
    added = " ".join(names[port.lower()] for port in extra)
    return re.sub(r"(?im)^(xcolumn\s.*)\scolumn\s*$", lambda match: f"{match[1]} {added} column_probe", joined)


# tables that the decks write with wrdata, and figures that they echo

def read_table(path, columns):
    """Rows of floats from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no table {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise BlockError(f"{path.name}: expected a header of {columns} names")
    rows = []
    for words in lines[1:]:
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{path.name}: unreadable line '{' '.join(words)}'") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise BlockError(f"{path.name}: unreadable line '{' '.join(words)}'")
        rows.append(values)
    if len(rows) < 2:
        raise BlockError(f"{path.name}: fewer than two points")
    return rows


FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)


def read_figures(path, names):
    """The named 'name = number' lines of a log, each finite and printed once."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no log {path.name}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if match[1].lower() in found:
                raise BlockError(f"{path.name}: {match[1]} printed twice")
            found[match[1].lower()] = value
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise BlockError(f"{path.name}: {name} was not printed as a finite number")
    return found


# fits

def interpolate(xs, ys, x):
    """Piecewise-linear, extended by the end segments."""
    if len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise BlockError("interpolation needs at least two rising points")
    index = max(1, min(len(xs) - 1, next((i for i, value in enumerate(xs) if value > x), len(xs) - 1)))
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def capacitance(frequency, currents):
    """Capacitance from the imaginary parts of the small-signal currents of a 1 V source, in F."""
    if frequency <= 0:
        raise BlockError("no positive frequency")
    values = [abs(current) / (2 * math.pi * frequency) for current in currents]
    if not values or min(values) <= 0:
        raise BlockError("no capacitance on the storage node")
    return values


def crossing(xs, ys, level):
    """Where a monotonic table first reaches level, interpolated; None outside the table."""
    for index in range(1, len(xs)):
        low, high = ys[index - 1], ys[index]
        if (low - level) * (high - level) <= 0 and low != high:
            return xs[index - 1] + (level - low) * (xs[index] - xs[index - 1]) / (high - low)
    return None


def merged(points):
    """(x, y) points sorted on x, with duplicates of x dropped."""
    table = {}
    for x, y in points:
        table.setdefault(round(x, 6), y)
    xs = sorted(table)
    return xs, [table[x] for x in xs]


def refined_levels(xs, rbl, levels, count):
    """Storage-node levels around each crossing of the rbl table with the given levels, count a crossing."""
    step = (xs[-1] - xs[0]) / (len(xs) - 1)
    found = []
    for level in levels:
        at = crossing(xs, rbl, level)
        if at is None:
            continue
        found += [at - step + 2 * step * (index + 0.5) / count for index in range(count)]
    return found


# the include of the model

def _real(value):
    return f"{value:.6e}"


def include(parameters):
    """SystemVerilog text of the model's parameters: scalars as localparams, tables filled by a task."""
    scalars = ["vdd", "hb_v", "vref", "trip", "rwl_ns", "sae_ns", "decision_ns", "end_margin", "wbl_data_ns", "wbl_coupling",
               "c_coupling"]
    lines = [f"// generated by scripts/model_bench.py from the {parameters['source']}"]
    lines += [f"localparam real {name.upper()} = {_real(parameters[name])};" for name in scalars]
    leak, read = parameters["leak"], parameters["read"]
    columns = ["v", "c_first", "c_inner", "c_last", "hb", "ground", "vdd"]
    names = {"v": "leak_v", "hb": "leak_hb", "ground": "leak_ground", "vdd": "leak_vdd"}
    lines += [f"localparam int LEAK_POINTS = {len(leak['v'])};", f"localparam int READ_POINTS = {len(read['v'])};", ""]
    lines += [f"real {names.get(column, column)} [0:LEAK_POINTS-1];" for column in columns]
    lines += [f"real {name} [0:READ_POINTS-1];" for name in ("read_v", "read_rbl")]
    lines += [f"real {datum}_{name} [0:2];" for datum in ("zero", "one") for name in ("old", "new")]
    lines += ["", "task automatic load_tables;"]
    for datum in ("zero", "one"):
        olds, news = parameters[f"{datum}_writes"]
        if len(olds) != 3 or any(b <= a for a, b in zip(olds, olds[1:])):
            raise BlockError(f"the {datum} writes need three rising old levels")
        lines.append("    " + " ".join(f"{datum}_old[{index}] = {_real(olds[index])}; {datum}_new[{index}] = {_real(news[index])};"
                                      for index in range(3)))
    for index in range(len(leak["v"])):
        lines.append("    " + " ".join(f"{names.get(column, column)}[{index}] = {_real(leak[column][index])};" for column in columns))
    for index in range(len(read["v"])):
        lines.append(f"    read_v[{index}] = {_real(read['v'][index])}; read_rbl[{index}] = {_real(read['rbl'][index])};")
    lines.append("endtask")
    return "\n".join(lines) + "\n"
