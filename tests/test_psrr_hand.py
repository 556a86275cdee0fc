# ----------------------------------------------------------------------------
# test_psrr_hand.py: psrr figure against a small-signal nodal solve
# ----------------------------------------------------------------------------

import math

import pytest

# Operating point of the buffer at tt, 27 C, 1.8 V with the psrr bench's load
# (10 Mohm and 0.1 pF), read from ngspice's .op of the schematic netlist on
# 2026-12-25 at the commit that gave the mirror's sink branch its cascode:
# each transconductance and output conductance is the sum over the units of
# one device.
OP = {
    "gm_pair":   1.067e-6,  "gds_pair":  4.746e-9,
    "gm_load":   0.6923e-6, "gds_load":  1.815e-9,
    "gm_out":    7.122e-6,  "gds_out":   6.998e-9,
    "gds_sink":  38.31e-9,  "gds_tail":  11.5e-9,
}
LOAD_S, LOAD_F = 1e-7, 0.1e-12
CC_F = 10e-12
RZ_OHM = 15 * 36.11e3

# psrr bench at tt on the schematic, in the sign-off of the same commit
SIMULATED_DB = 44.36


def solve(matrix, right):
    """Gaussian elimination with partial pivoting, complex entries."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0j] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def test_solve_by_substitution():
    assert solve([[2, 1], [1, 3]], [3, 5]) == pytest.approx([0.8, 1.4])


def supply_gain(frequency, op=OP, cc=CC_F, rz=RZ_OHM):
    """vref / vdd of the closed buffer with vr held, from the nodal
    equations of n1, out1, the tail, the capacitor's top plate and vref."""
    s = 2j * math.pi * frequency
    gm1, gds1 = op["gm_pair"], op["gds_pair"]
    gml, gdsl = op["gm_load"], op["gds_load"]
    gm2, gds2 = op["gm_out"], op["gds_out"]
    n1, out1, tail, top, vref = range(5)
    a = [[0j] * 5 for _ in range(5)]
    b = [0j] * 5

    # diode of the load against the inverting device, gate on vref
    a[n1][n1] = -(gml + gdsl) - gds1
    a[n1][tail] = gm1 + gds1
    a[n1][vref] = -gm1
    b[n1] = -(gml + gdsl)

    # mirror output against the device on vr, and the zero resistor
    a[out1][n1] = -gml
    a[out1][out1] = -gdsl - gds1 - 1 / rz
    a[out1][tail] = gm1 + gds1
    a[out1][top] = 1 / rz
    b[out1] = -(gml + gdsl)

    # tail node
    a[tail][n1] = gds1
    a[tail][out1] = gds1
    a[tail][tail] = -2 * (gm1 + gds1) - op["gds_tail"]
    a[tail][vref] = gm1

    # top plate of the capacitor
    a[top][out1] = 1 / rz
    a[top][top] = -1 / rz - s * cc
    a[top][vref] = s * cc

    # output PMOS, sink, load and capacitor
    a[vref][out1] = -gm2
    a[vref][top] = s * cc
    a[vref][vref] = -gds2 - op["gds_sink"] - LOAD_S - s * LOAD_F - s * cc
    b[vref] = -(gm2 + gds2)
    return solve(a, b)[vref]


def test_psrr_at_100_hz_within_a_db_of_the_bench():
    calculated = -20 * math.log10(abs(supply_gain(100.0)))
    assert calculated == pytest.approx(SIMULATED_DB, abs=1.0)


def test_psrr_is_set_by_the_loop_gain_at_100_hz():
    # without the capacitor the first stage follows the supply at 100 Hz as
    # at DC, and the rejection is some 25 dB better than with it
    with_cc = -20 * math.log10(abs(supply_gain(100.0)))
    without = -20 * math.log10(abs(supply_gain(100.0, cc=1e-18)))
    assert without > with_cc + 20


def test_twice_the_capacitor_costs_six_db():
    # the loop gain at 100 Hz halves with twice the capacitor
    once = -20 * math.log10(abs(supply_gain(100.0)))
    twice = -20 * math.log10(abs(supply_gain(100.0, cc=2 * CC_F)))
    assert once - twice == pytest.approx(6.0, abs=0.5)
