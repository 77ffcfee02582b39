#!/usr/bin/env python3
"""Coil resistance at frequency from a filament split of its cross-section,
and coil inductance from a partial-inductance sum over its drawn segments."""

import argparse
import math
import os
import re
import sys

import numpy as np

MU0 = 4e-7 * math.pi


def refuse(message):
    print(f"coil_filaments: {message}", file=sys.stderr)
    sys.exit(2)


def corner_sum(x, y):
    # Take the fourth antiderivative of ln r, which is even in x and y
    a = np.abs(x)
    b = np.abs(y)
    r2 = a * a + b * b
    safe = np.where(r2 > 0, r2, 1.0)
    log_term = np.where(r2 > 0, np.log(safe), 0.0)
    g = ((a**3 * b * np.arctan2(b, a) + a * b**3 * np.arctan2(a, b)) / 6
         - 25 * a * a * b * b / 48
         - (a**4 - 6 * a * a * b * b + b**4) * log_term / 48)
    return g


def mean_log_distance(first, second):
    """Mean of ln r between two rectangles (x0, x1, y0, y1), exact in 2D."""
    ax0, ax1, ay0, ay1 = first
    bx0, bx1, by0, by1 = second
    xs = ((bx1 - ax0, 1), (bx1 - ax1, -1), (bx0 - ax0, -1), (bx0 - ax1, 1))
    ys = ((by1 - ay0, 1), (by1 - ay1, -1), (by0 - ay0, -1), (by0 - ay1, 1))
    total = 0.0
    for x, sx in xs:
        for y, sy in ys:
            total += sx * sy * corner_sum(x, y)
    area = (ax1 - ax0) * (ay1 - ay0) * (bx1 - bx0) * (by1 - by0)
    return total / area


def split_bar(centre, width, thickness, across, through):
    # Grade the strips towards both edges, where the current gathers
    steps = (1 - np.cos(np.pi * np.arange(across + 1) / across)) / 2
    edges_x = centre - width / 2 + width * steps
    edges_y = np.linspace(0.0, thickness, through + 1)
    cells = []
    for i in range(across):
        for j in range(through):
            cells.append((edges_x[i], edges_x[i + 1], edges_y[j], edges_y[j + 1]))
    return cells


def solve(bars, width, thickness, rsheet, freq, across, through):
    """R_ac/R_dc of every bar, given as (centre, current) pairs."""
    cells = []
    owner = []
    for index, (centre, _) in enumerate(bars):
        for cell in split_bar(centre, width, thickness, across, through):
            cells.append(cell)
            owner.append(index)
    cells = np.array(cells)
    owner = np.array(owner)
    count = len(cells)

    # Build the log-distance matrix, exact for near cells
    cx = (cells[:, 0] + cells[:, 1]) / 2
    cy = (cells[:, 2] + cells[:, 3]) / 2
    size = np.maximum(cells[:, 1] - cells[:, 0], cells[:, 3] - cells[:, 2])
    dx = cx[:, None] - cx[None, :]
    dy = cy[:, None] - cy[None, :]
    logs = 0.5 * np.log(np.where(dx * dx + dy * dy > 0, dx * dx + dy * dy, 1.0))
    near = np.hypot(dx, dy) < 8 * np.maximum(size[:, None], size[None, :])
    rows, cols = np.nonzero(near)
    logs[rows, cols] = mean_log_distance(
        (cells[rows, 0], cells[rows, 1], cells[rows, 2], cells[rows, 3]),
        (cells[cols, 0], cells[cols, 1], cells[cols, 2], cells[cols, 3]))

    # Assemble impedance per metre, lengths in um
    rho = rsheet * thickness * 1e-6
    area = (cells[:, 1] - cells[:, 0]) * (cells[:, 3] - cells[:, 2]) * 1e-12
    omega = 2 * math.pi * freq
    impedance = -1j * omega * MU0 / (2 * math.pi) * logs
    impedance[np.arange(count), np.arange(count)] += rho / area

    # Force each bar's current and sum the loss in its filaments
    join = np.zeros((count, len(bars)))
    join[np.arange(count), owner] = 1.0
    admittance = join.T @ np.linalg.solve(impedance, join)
    currents = np.array([current for _, current in bars], dtype=complex)
    voltages = np.linalg.solve(admittance, currents)
    filament = np.linalg.solve(impedance, join @ voltages)
    loss = np.bincount(owner, weights=rho / area * np.abs(filament) ** 2, minlength=len(bars))
    r_dc = rsheet / (width * 1e-6)
    return [loss[i] / abs(currents[i]) ** 2 / r_dc for i in range(len(bars))]


def read_tech():
    """Thickness, height of the middle and sheet resistance of metal5 and metal4."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        refuse("PDK_ROOT is not set, so Magic's technology file cannot be read")
    path = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.tech")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        refuse(f"cannot read {path}")

    # Take the first value of each, which is the nominal extraction style
    tech = {}
    for metal, layer, level in (("metal5", "allm5", "5"), ("metal4", "allm4", "4")):
        height = re.search(rf"^\s*height\s+{layer}\s+(\S+)\s+(\S+)\s*$", text, re.M)
        sheet = re.search(rf"^\s*resist\s+\({layer}\)/metal{level}\s+(\S+)\s*$", text, re.M)
        if not height or not sheet:
            refuse(f"no height or resist line for {layer} in {path}")
        bottom, thickness = float(height.group(1)), float(height.group(2))
        tech[metal] = {"middle": bottom + thickness / 2, "thickness": thickness,
                       "sheet": float(sheet.group(1)) / 1000}
    return tech


def read_segments(path):
    """Segments as rows of x0, y0, x1, y1, width in um and their metals."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        refuse(f"cannot read the segment list {path}")
    rows, metals = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path} line {number}"
        if len(words) != 6:
            refuse(f"{where} has {len(words)} fields, where a segment is 'metal x0 y0 x1 y1 width'")
        if words[0] not in ("metal5", "metal4"):
            refuse(f"{where}: unknown metal '{words[0]}' (known: metal5, metal4)")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            refuse(f"{where}: '{line.strip()}' holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            refuse(f"{where}: '{line.strip()}' holds a field that is not finite")
        x0, y0, x1, y1, width = values
        dx, dy = abs(x1 - x0), abs(y1 - y0)
        if width <= 0:
            refuse(f"{where}: width {width:g} um is not above zero")
        if math.hypot(dx, dy) < 1e-3:
            refuse(f"{where}: the segment has no length")
        if min(dx, dy) > 5e-4 and abs(dx - dy) > 5e-4:
            refuse(f"{where}: the segment is neither Manhattan nor at 45 degrees")
        rows.append(values)
        metals.append(words[0])
    if not rows:
        refuse(f"{path} holds no segment")
    return np.array(rows), metals


def share_stacks(rows, metals, tech):
    """Split metal4 and metal5 where one lies on the other's centre line, and
    give each piece its share of the current, by DC conductance."""
    # Name each segment's line by direction and offset
    start, end = rows[:, 0:2], rows[:, 2:4]
    step = end - start
    unit = np.round(step / np.abs(step).max(axis=1, keepdims=True))
    axis = np.where((unit[:, 0] < 0) | ((unit[:, 0] == 0) & (unit[:, 1] < 0)), -1, 1)[:, None] * unit
    normal = np.stack([-axis[:, 1], axis[:, 0]], axis=1) / np.hypot(axis[:, 0], axis[:, 1])[:, None]
    along_unit = axis / np.hypot(axis[:, 0], axis[:, 1])[:, None]
    offset = np.sum(start * normal, axis=1)
    t0 = np.sum(start * along_unit, axis=1)
    t1 = np.sum(end * along_unit, axis=1)

    pieces = []
    for i in range(len(rows)):
        forward = t1[i] > t0[i]
        low, high = min(t0[i], t1[i]), max(t0[i], t1[i])

        # Find overlaps on this line
        marks = {low, high}
        others = []
        for j in range(len(rows)):
            if j == i or np.any(axis[j] != axis[i]) or abs(offset[j] - offset[i]) > 1e-3:
                continue
            other_low, other_high = min(t0[j], t1[j]), max(t0[j], t1[j])
            if min(high, other_high) - max(low, other_low) <= 1e-4:
                continue
            if metals[j] == metals[i]:
                refuse(f"two {metals[i]} segments overlap along one line near "
                       f"({rows[i, 0]:g}, {rows[i, 1]:g}) um")
            if (t1[j] > t0[j]) != forward:
                refuse(f"stacked segments near ({rows[i, 0]:g}, {rows[i, 1]:g}) um carry opposite currents")
            others.append((other_low, other_high, rows[j, 4]))
            marks.update(value for value in (other_low, other_high) if low < value < high)

        # Cut and share the stacked pieces
        marks = sorted(marks)
        if not forward:
            marks = marks[::-1]
        for a, b in zip(marks[:-1], marks[1:]):
            if abs(b - a) <= 1e-4:
                continue
            middle = (a + b) / 2
            under = [width for lo, hi, width in others if lo - 1e-4 <= middle <= hi + 1e-4]
            share = 1.0
            if under:
                mine = rows[i, 4] / tech[metals[i]]["sheet"]
                other_metal = "metal4" if metals[i] == "metal5" else "metal5"
                share = mine / (mine + under[0] / tech[other_metal]["sheet"])
            point_a = start[i] + (a - t0[i]) * along_unit[i]
            point_b = start[i] + (b - t0[i]) * along_unit[i]
            pieces.append((metals[i], point_a, point_b, rows[i, 4], share))
    return pieces


def filament_mutual(a1, a2, b1, b2, distance):
    """Neumann's integral for two parallel filaments at a distance, one along
    a1 to a2 and the other along b1 to b2 of the same axis, over mu0 / 4 pi."""
    def f(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)
    return f(b2 - a1) - f(b1 - a1) - f(b2 - a2) + f(b1 - a2)


def greenhouse(pieces, tech):
    """Partial-inductance sum in henries, with the self and mutual parts."""
    count = len(pieces)
    start = np.array([piece[1] for piece in pieces])
    end = np.array([piece[2] for piece in pieces])
    width = np.array([piece[3] for piece in pieces])
    share = np.array([piece[4] for piece in pieces])
    thickness = np.array([tech[piece[0]]["thickness"] for piece in pieces])
    middle = np.array([tech[piece[0]]["middle"] for piece in pieces])
    length = np.hypot(*(end - start).T)
    unit = (end - start) / length[:, None]

    # Take each bar's self inductance
    # Greenhouse's form for a rectangular bar, lengths in um.
    side = width + thickness
    own = length * (np.log(2 * length / side) + 0.50049 + side / (3 * length))

    # Project every segment j onto the direction of segment i
    cosine = unit @ unit.T
    normal = np.stack([-unit[:, 1], unit[:, 0]], axis=1)
    relative_start = start[None, :, :] - start[:, None, :]
    relative_end = end[None, :, :] - start[:, None, :]
    b_start = np.einsum("ijk,ik->ij", relative_start, unit)
    b_end = np.einsum("ijk,ik->ij", relative_end, unit)
    across = np.einsum("ijk,ik->ij", (relative_start + relative_end) / 2, normal)
    b1 = np.minimum(b_start, b_end)
    b2 = np.maximum(b_start, b_end)
    a2 = np.broadcast_to(length[:, None], (count, count))

    # Use the cross-sections' geometric mean distance
    rows, cols = np.indices((count, count))
    first = (-width[rows] / 2, width[rows] / 2,
             middle[rows] - thickness[rows] / 2, middle[rows] + thickness[rows] / 2)
    second = (across - width[cols] / 2, across + width[cols] / 2,
              middle[cols] - thickness[cols] / 2, middle[cols] + thickness[cols] / 2)
    distance = np.exp(mean_log_distance(first, second))

    # Keep the parallel part, signed by the currents
    # A pair's mutual inductance is the mean of its two projections, one on
    # each segment's direction, so that it is the same both ways.
    sign = np.sign(np.round(cosine, 9))
    projected = sign * filament_mutual(0.0, a2, b1, b2, distance) / 2
    projected = np.where(np.abs(cosine) < 1e-9, 0.0, projected)
    mutual = projected + projected.T
    np.fill_diagonal(mutual, 0.0)

    # Weight by current shares
    scale = MU0 / (2 * math.pi) * 1e-6
    self_part = scale * np.sum(share * share * own)
    mutual_part = scale * np.sum(np.outer(share, share) * mutual) / 2
    return self_part + mutual_part, self_part, mutual_part


def greenhouse_main(arguments):
    parser = argparse.ArgumentParser(prog="coil_filaments.py greenhouse",
                                     description="coil inductance from a partial-inductance sum over its segments")
    parser.add_argument("segments", help="segment list, 'metal x0 y0 x1 y1 width' a line in um, from p to n")
    args = parser.parse_args(arguments)

    # Read the metals and segments
    tech = read_tech()
    for metal in ("metal5", "metal4"):
        values = tech[metal]
        print(f"{metal}: {values['thickness']:g} um thick, middle at {values['middle']:g} um, "
              f"{values['sheet'] * 1000:g} mohm/sq (Magic's sky130A.tech)")
    rows, metals = read_segments(args.segments)
    pieces = share_stacks(rows, metals, tech)
    stacked = sum(1 for piece in pieces if piece[4] < 1)
    print(f"{len(rows)} segments in {len(pieces)} pieces, {stacked} of them sharing the current with a stacked metal")

    # Sum the partial inductances
    total, self_part, mutual_part = greenhouse(pieces, tech)
    print(f"l_self_nh = {self_part * 1e9:.6f}")
    print(f"l_mutual_nh = {mutual_part * 1e9:.6f}")
    print(f"l_nh = {total * 1e9:.6f}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "greenhouse":
        greenhouse_main(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(description="coil AC/DC resistance from filaments")
    parser.add_argument("turns")
    parser.add_argument("outer", help="outer diameter across flats, um")
    parser.add_argument("width", help="trace width, um")
    parser.add_argument("spacing", help="trace spacing, um")
    parser.add_argument("rsheet", help="sheet resistance, ohm/sq")
    parser.add_argument("thickness", help="metal thickness, um")
    parser.add_argument("freq", help="frequency, Hz")
    parser.add_argument("--isolated", action="store_true", help="one bar alone")
    parser.add_argument("--across", type=int, default=40, help="filaments across a bar")
    parser.add_argument("--through", type=int, default=3, help="filaments through a bar")
    args = parser.parse_args()

    # Check every figure
    values = {}
    for name in ("turns", "outer", "width", "spacing", "rsheet", "thickness", "freq"):
        text = getattr(args, name)
        try:
            value = float(text)
        except ValueError:
            refuse(f"{name} '{text}' is not a number")
        if not math.isfinite(value) or value <= 0:
            refuse(f"{name} {text} must be above zero")
        values[name] = value
    turns = values["turns"]
    if turns != int(turns):
        refuse(f"turns {args.turns} must be whole")
    turns = int(turns)
    if args.across < 2 or args.through < 1:
        refuse("needs at least 2 filaments across and 1 through a bar")
    outer, width, spacing = values["outer"], values["width"], values["spacing"]
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if not args.isolated and inner <= 0:
        refuse(f"inner diameter {inner:g} um is not above zero")

    # Place the bars of the cross-section through the centre
    if args.isolated:
        bars = [(0.0, 1.0)]
        lengths = [1.0]
    else:
        bars = []
        lengths = []
        for turn in range(turns):
            across_flats = outer - width - 2 * turn * (width + spacing)
            bars += [(-across_flats / 2, 1.0), (across_flats / 2, -1.0)]
            lengths += [across_flats, across_flats]
    ratios = solve(bars, width, values["thickness"], values["rsheet"], values["freq"],
                   args.across, args.through)

    # Report per turn, then weighted by length
    if not args.isolated:
        for turn in range(turns):
            print(f"turn_{turn + 1}_ratio = {(ratios[2 * turn] + ratios[2 * turn + 1]) / 2:.4f}")
    ratio = sum(r * l for r, l in zip(ratios, lengths)) / sum(lengths)
    print(f"ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
