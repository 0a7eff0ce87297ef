import sys

import numpy as np

MU0 = 4e-7 * np.pi
NODES, WEIGHTS = np.polynomial.legendre.leggauss(48)


def ring(diameter):
    radius = diameter / 2 / np.cos(np.pi / 8)
    angles = np.pi / 8 + np.arange(8) * np.pi / 4
    return np.c_[radius * np.cos(angles), radius * np.sin(angles)]


# centre line of one half, from its port inward, one side of each ring in turn
def half(w, s, d, turns, side):
    points = []
    upward = True
    for ring_index in range(turns - 1, -1, -1):
        diameter = d + w + 2 * ring_index * (w + s)
        this_side = side if (turns - 1 - ring_index) % 2 == 0 else -side
        corners = sorted((p for p in ring(diameter) if p[0] * this_side > 0), key=lambda p: p[1])
        offset = (w + s) / 2 * this_side
        run = [np.array([offset, -diameter / 2])] + corners + [np.array([offset, diameter / 2])]
        points += run if upward else run[::-1]
        upward = not upward
    return [(points[i], points[i + 1]) for i in range(len(points) - 1)
            if np.linalg.norm(points[i + 1] - points[i]) > 1e-9]


# partial self inductance of a straight bar
def bar(length, w, t):
    return MU0 / (2 * np.pi) * length * (np.log(2 * length / (w + t)) + 0.5 + 0.2235 * (w + t) / length)


def parallel(a, b, direction, distance, length):
    g = lambda u: u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)
    start, end = sorted(((b[0] - a[0]) @ direction, (b[1] - a[0]) @ direction))
    return MU0 / (4 * np.pi) * (g(length - start) - g(length - end) - g(-start) + g(-end))


# partial mutual inductance of two filaments, Neumann's integral
def mutual(a, b):
    da, db = a[1] - a[0], b[1] - b[0]
    la, lb = np.linalg.norm(da), np.linalg.norm(db)
    ua, ub = da / la, db / lb
    cosine = ua @ ub
    if abs(cosine) < 1e-12:
        return 0.0
    cross = ua[0] * ub[1] - ua[1] * ub[0]
    distance = abs((b[0] - a[0])[0] * ua[1] - (b[0] - a[0])[1] * ua[0])
    if abs(cross) < 1e-9 and distance > 1e-9:
        return np.sign(cosine) * parallel(a, b, ua, distance, la)
    pa = a[0] + np.outer((NODES + 1) / 2 * la, ua)
    pb = b[0] + np.outer((NODES + 1) / 2 * lb, ub)
    r = np.linalg.norm(pa[:, None, :] - pb[None, :, :], axis=2)
    return MU0 / (4 * np.pi) * cosine * (np.outer(WEIGHTS, WEIGHTS) / r).sum() * la * lb / 4


def inductance(first, second, w, t):
    total = 0.0
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            if first is second and i == j:
                total += bar(np.linalg.norm(a[1] - a[0]), w, t)
            else:
                total += mutual(a, b)
    return total * 1e-6


def main():
    w, s, d = (float(value) for value in sys.argv[1:4])
    turns = int(sys.argv[4])
    thickness = 3.0
    left = half(w, s, d, turns, -1)
    right = half(w, s, d, turns, 1)
    self_left = inductance(left, left, w, thickness)
    self_right = inductance(right, right, w, thickness)

    # both halves are walked from their ports, so the differential current reverses the second
    coupled = -inductance(left, right, w, thickness)
    print(f"l_half = {self_left:.5e}")
    print(f"mutual = {coupled:.5e}")
    print(f"k = {coupled / np.sqrt(self_left * self_right):.4f}")
    print(f"l_diff = {self_left + self_right + 2 * coupled:.5e}")


main()
