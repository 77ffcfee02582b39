#!/usr/bin/env python3
"""Coil resistance at frequency from a filament split of its cross-section."""

import argparse
import math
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

def main():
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
