"""The drop on VDDA across the drawn array by hand, from a resistor mesh of the drawn widths."""
import numpy as np

I_U = 1e-3 / 255
P, Q = 8.0, 7.0
NCOL, NROW = 18, 23
Y0 = -0.5                          # centre of Metal5 row 0
CORNERS = {"typ": dict(m1=0.110, mx=0.088, tm1=0.018, via=9.0, tv1=2.2),
           "high": dict(m1=0.135, mx=0.103, tm1=0.021, via=20.0, tv1=4.0)}


def solve(m1, mx, tm1, via, tv1, feed):
    n = NCOL * NROW
    G = np.zeros((3 * n, 3 * n))
    b = np.zeros(3 * n)

    def node(layer, i, k):
        return layer * n + i * NROW + k

    def edge(a, c, r):
        g = 1 / r
        G[a, a] += g
        G[c, c] += g
        G[a, c] -= g
        G[c, a] -= g

    for i in range(NCOL):
        for k in range(NROW):
            edge(node(0, i, k), node(1, i, k), via / 16)
            edge(node(1, i, k), node(2, i, k), tv1 / 3)
            if k + 1 < NROW:
                edge(node(0, i, k), node(0, i, k + 1), mx * Q / 6.0)
            if i + 1 < NCOL:
                edge(node(1, i, k), node(1, i + 1, k), mx * P / 6.0)
                edge(node(2, i, k), node(2, i + 1, k), tm1 * P / 5.0)
    ends = [(0, 7.0), (NCOL - 1, 3.0)]          # the rows' ends beyond the first and last column
    if feed == "edges":
        for k in range(NROW):
            for i, length in ends:
                G[node(2, i, k), node(2, i, k)] += 1 / (tm1 * length / 5.0)
    else:
        k = NROW // 2
        G[node(2, 0, k), node(2, 0, k)] += 1 / (tm1 * 7.0 / 5.0)
    for i in range(1, 17):
        for j in range(1, 17):
            if (i, j) == (8, 9):                 # the map's dummy site
                continue
            k = int(round((j * Q + 2.6 - Y0) / Q))
            b[node(0, i, k)] -= I_U
    v = -np.linalg.solve(G, b)[:n]
    own = I_U * (3 * via / 6 + m1 * 3.3 / 0.4)
    return v.min(), v.max(), own


for name, values in CORNERS.items():
    for feed in ("edges", "label"):
        low, high, own = solve(**values, feed=feed)
        print(f"{name:4s} {feed:5s}: plate fall {low * 1e6:6.1f} to {high * 1e6:6.1f} uV, spread over the units "
              f"{(high - low) * 1e6:5.1f} uV; own path {own * 1e6:4.1f} uV in every unit")
