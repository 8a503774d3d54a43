import argparse
import sys

import control
import numpy as np
import scipy.linalg

BUTTERWORTH = ([0.5], [1.0, 2.0, 2.0, 1.0])
OMEGA = 2 * np.pi * 1e6


class SynthesisError(ValueError):
    pass


def check_polynomial(numerator, denominator, order=3):
    denominator = np.trim_zeros(np.asarray(denominator, float), "f")
    numerator = np.trim_zeros(np.asarray(numerator, float), "f")
    if len(denominator) != order + 1:
        raise SynthesisError(f"denominator has degree {len(denominator) - 1}, expected {order}")
    if len(numerator) > order:
        raise SynthesisError("numerator degree must be below the denominator's for a low-pass")
    if not np.all(np.isfinite(denominator)) or not np.all(np.isfinite(numerator)):
        raise SynthesisError("coefficients must be finite")
    roots = np.roots(denominator)
    if np.any(roots.real >= 0):
        raise SynthesisError(f"denominator is not Hurwitz, roots {np.round(roots, 4)}")
    return numerator / denominator[0], denominator / denominator[0]


def canonical(numerator, denominator):
    # controllable canonical form, state i is s^(i-1) U / D
    order = len(denominator) - 1
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1, :] = -denominator[::-1][:-1]
    b = np.zeros(order)
    b[-1] = 1.0
    padded = np.zeros(order)
    padded[:len(numerator)] = numerator[::-1]
    return a, b, padded


def orthonormal(numerator, denominator, order=3):
    # Gram-Schmidt of the intermediate transfer functions in order F1, F2, F3 is the
    # lower Cholesky factor of the controllability Gramian
    numerator, denominator = check_polynomial(numerator, denominator, order)
    a, b, c = canonical(numerator, denominator)
    gramian = scipy.linalg.solve_continuous_lyapunov(a, -np.outer(b, b))
    factor = np.linalg.cholesky(gramian)
    inverse = np.linalg.inv(factor)
    a, b, c = inverse @ a @ factor, inverse @ b, c @ factor
    # sign convention: positive b and c, positive coupling above the diagonal
    signs = np.ones(len(b))
    signs[-1] = np.sign(b[-1])
    for i in range(len(b) - 2, -1, -1):
        signs[i] = signs[i + 1] * np.sign(a[i, i + 1] * signs[i + 1]) if a[i, i + 1] else signs[i + 1]
    flip = np.diag(signs)
    return flip @ a @ flip, flip @ b, c @ flip, 0.0


def transfer(a, b, c, s):
    return np.array([c @ np.linalg.solve(x * np.eye(len(b)) - a, b) for x in np.atleast_1d(s)])


def intermediate(a, b, s):
    return np.array([np.linalg.solve(x * np.eye(len(b)) - a, b) for x in np.atleast_1d(s)])


def noise_gains(a, c, s):
    return np.array([np.linalg.solve((x * np.eye(len(c)) - a).T, c) for x in np.atleast_1d(s)])


def check_sensitivity(a, b, c, points=None, tolerance=1e-9):
    # sum over states of f_i g_i equals -dT/ds
    points = np.logspace(-2, 2, 41) * 1j if points is None else points
    step = 1e-6
    derivative = (transfer(a, b, c, points + step) - transfer(a, b, c, points - step)) / (2 * step)
    total = np.sum(intermediate(a, b, points) * noise_gains(a, c, points), axis=1)
    error = np.max(np.abs(total + derivative) / np.maximum(np.abs(derivative), 1e-12))
    if error > tolerance * 1e3:
        raise SynthesisError(f"sum of f_i g_i differs from -dT/ds by {error:.2e}")
    return error


def check_realisation(a, b, c, d, numerator, denominator, tolerance=1e-9):
    # the realisation's own transfer function, by python-control, against the specified one
    system = control.ss2tf(control.ss(a, b.reshape(-1, 1), c.reshape(1, -1), d))
    points = 1j * np.logspace(-2, 2, 21)
    found = np.array([system(point) for point in points])
    expected = np.polyval(numerator, points) / np.polyval(denominator, points)
    error = np.max(np.abs(found - expected) / np.abs(expected))
    if error > tolerance:
        raise SynthesisError(f"the realisation misses the transfer function by {error:.1e}")
    return error


def capacitor_ratios(a, b, c):
    # least noise at fixed total capacitance: C_i ~ sqrt(noise weight x coefficient sum)
    observability = scipy.linalg.solve_continuous_lyapunov(a.T, -np.outer(c, c))
    weights = np.diag(observability) / c[0] ** 2
    sums = np.sum(np.abs(a), axis=1) + np.abs(b)
    ratios = np.sqrt(weights * sums)
    return weights, sums, ratios * len(ratios) / np.sum(ratios)


def cells(a, b):
    terms = []
    order = len(b)
    for i in range(order):
        for j in range(order):
            if abs(a[i, j]) > 1e-9:
                terms.append((f"g{i + 1}{j + 1}", i, j, a[i, j]))
        if abs(b[i]) > 1e-9:
            terms.append((f"gb{i + 1}", i, None, b[i]))
    return terms


def multipliers(a, b, ratios, scale):
    # fingers of one unit device per cell, and the state capacitance in units of
    # unit gm / (2 w0) that fits the row best
    terms = cells(a, b)
    fingers = {name: max(1, int(round(abs(value) * scale * ratios[i]))) for name, i, _, value in terms}
    capacitance = []
    for state in range(len(b)):
        row = [fingers[name] / abs(value) for name, i, _, value in terms if i == state]
        capacitance.append(float(np.exp(np.mean(np.log(row)))))
    error = max(abs(fingers[name] / capacitance[i] / abs(value) - 1) for name, i, _, value in terms)
    return fingers, capacitance, error


SCALE = 10.25


def design(numerator=BUTTERWORTH[0], denominator=BUTTERWORTH[1], scale=SCALE):
    a, b, c, d = orthonormal(numerator, denominator)
    check_realisation(a, b, c, d, numerator, denominator)
    check_sensitivity(a, b, c)
    weights, sums, ratios = capacitor_ratios(a, b, c)
    fingers, capacitance, error = multipliers(a, b, ratios, scale)
    return {"a": a, "b": b, "c": c, "d": d, "weights": weights, "sums": sums, "ratios": ratios,
            "fingers": fingers, "capacitance": capacitance, "coefficient_error": error,
            "cells": cells(a, b)}


def parse(text):
    return [float(x) for x in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="orthonormal state-space synthesis")
    parser.add_argument("--numerator", type=parse, default=BUTTERWORTH[0])
    parser.add_argument("--denominator", type=parse, default=BUTTERWORTH[1])
    args = parser.parse_args(argv)
    try:
        result = design(args.numerator, args.denominator)
    except SynthesisError as error:
        print(f"synthesis failed: {error}", file=sys.stderr)
        return 1
    np.set_printoptions(precision=4, suppress=True)
    print("A =")
    print(result["a"])
    print("b =", result["b"])
    print("c =", result["c"])
    print("d =", result["d"])
    print("noise weights =", result["weights"])
    print("coefficient sums =", result["sums"])
    print("C1 : C2 : C3 =", " : ".join(f"{x:.3f}" for x in result["ratios"]))
    print("cell fingers =", result["fingers"])
    print("state capacitance in unit gm / (2 w0) =", np.round(result["capacitance"], 3))
    print(f"largest coefficient error from rounding = {100 * result['coefficient_error']:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
