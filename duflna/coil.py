"""Outer size of a square spiral from the modified Wheeler formula.

S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple accurate expressions
for planar spiral inductances", IEEE JSSC 34(10), 1999. Sizes are in metres.

Usage: .venv/bin/python -m duflna.coil
"""
import math

from scipy.optimize import brentq

MU0 = 4e-7 * math.pi
K1 = 2.34
K2 = 2.75

# the two coils of lna_coils.spice on metal 5, and the clear ring kept around each
WIDTH = 10e-6
SPACING = 2e-6
CLEARANCE = 20e-6
COILS = {"lg": (7.6e-9, 6), "ld": (4.6e-9, 5)}


def inner_diameter(outer, turns, width, spacing):
    return outer - 2 * turns * width - 2 * (turns - 1) * spacing


def wheeler_inductance(outer, turns, width, spacing):
    inner = inner_diameter(outer, turns, width, spacing)
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * MU0 * turns**2 * average / (1 + K2 * fill)


def outer_diameter(inductance, turns, width, spacing):
    smallest = 2 * turns * width + 2 * (turns - 1) * spacing
    return brentq(lambda outer: wheeler_inductance(outer, turns, width, spacing) - inductance,
                  smallest, 1.0, xtol=1e-12)


def keep_out(inductance, turns, width=WIDTH, spacing=SPACING, clearance=CLEARANCE):
    return outer_diameter(inductance, turns, width, spacing) + 2 * clearance


def main():
    for name, (inductance, turns) in COILS.items():
        outer = outer_diameter(inductance, turns, WIDTH, SPACING)
        inner = inner_diameter(outer, turns, WIDTH, SPACING)
        side = keep_out(inductance, turns)
        print(f"{name}_outer_um = {outer * 1e6:.1f}")
        print(f"{name}_inner_um = {inner * 1e6:.1f}")
        print(f"{name}_keep_out_um = {side * 1e6:.1f}")


if __name__ == "__main__":
    main()
