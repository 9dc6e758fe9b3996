"""Post of benches/core_toggle.sp: reads core.dat and prints, for each falling clock edge, the clock
buffer delay, the gate crossing delay, the skew over cells 18, 4, 3 and 0, and the common-source node
excursion (up/down) of cells 18, 3 and 0 (error budget: switch node, timing)."""
import numpy as np
d = np.loadtxt('core.dat')
t = d[:, 0]
names = 'clk clkl outp outn gp18 gn18 gp4 gn4 gp3 gn3 gp0 gn0 cs18 cs3 cs0 idd ida'.split()
v = {n: d[:, 2*k+1] for k, n in enumerate(names)}
def cross(x, lvl, t0, t1, rising):
    m = np.where((t >= t0) & (t <= t1))[0]
    for i in m[:-1]:
        a, b = x[i] - lvl, x[i+1] - lvl
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return t[i] + (t[i+1] - t[i]) * (-a) / (b - a)
    return np.nan
V = 1.2
for k, tf in enumerate([15e-9, 25e-9, 35e-9, 45e-9]):
    tc = cross(v['clk'], V/2, tf - 0.3e-9, tf + 0.3e-9, False)
    tl = cross(v['clkl'], V/2, tf - 0.3e-9, tf + 0.5e-9, False)
    l90 = cross(v['clkl'], 0.9*V, tf - 0.3e-9, tf + 0.5e-9, False); l10 = cross(v['clkl'], 0.1*V, tf - 0.3e-9, tf + 0.5e-9, False)
    y = v['outp'] - v['outn']
    rising = (k % 2 == 0)  # capture at 15 ns: all ones -> OUTP high
    ty = cross(y, 0.0, tf, tf + 3e-9, rising)
    xs = {}
    for c in ['18', '4', '3', '0']:
        gp, gn = v['gp'+c], v['gn'+c]
        xs[c] = cross(gp - gn, 0.0, tf, tf + 2e-9, not rising)
    sk = (max(xs.values()) - min(xs.values())) * 1e12
    win = (t > tf - 0.3e-9) & (t < tf + 9.6e-9)
    i0 = np.argmin(abs(t - (tf - 0.3e-9)))
    cse = {c: (1e3*(v['cs'+c][win].max() - v['cs'+c][i0]), 1e3*(v['cs'+c][i0] - v['cs'+c][win].min())) for c in ['18', '3', '0']}
    print(f"edge {tf*1e9:.0f} ns: clk->clkl {1e12*(tl-tc):.1f} ps, clkl fall 90-10 {1e12*(l10-l90):.1f} ps, clk->gate crossing {1e12*(xs['18']-tc):.1f} ps,"
          f" skew over cells 18,4,3,0 {sk:.2f} ps, clk->y zero {1e12*(ty-tc):.1f} ps, cs up/down mV: " + ", ".join(f"{c}: {u:.1f}/{dn:.1f}" for c, (u, dn) in cse.items()))
for tt in [14.9e-9, 24.9e-9, 34.9e-9, 44.9e-9, 52e-9 - 1e-11]:
    i = np.argmin(abs(t - tt)); print(f"t={tt*1e9:.1f} ns outp={v['outp'][i]*1e3:.1f} mV outn={v['outn'][i]*1e3:.1f} mV")
tr = cross(v['clkl'], 0.1*V, 9.8e-9, 10.5e-9, True); tr2 = cross(v['clkl'], 0.9*V, 9.8e-9, 10.5e-9, True)
print(f"clkl rise 10-90 {1e12*(tr2-tr):.1f} ps")
