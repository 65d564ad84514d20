"""Fit and plot the PC frequency sweep of bench/sweep.sh: writes reports/sweep.md and
reports/sweep.png. Needs NumPy and matplotlib (bench/requirements.txt, installed by make reports).

The 2N-2N2P energy per PC cycle E (mean over input codes) is fitted, for each gate and load, with
the paper's adiabatic term plus a non-adiabatic floor and a leakage term:
    E(f) = A f + F(f) + L / f,   F(f) = B + K ln(f / 1 MHz),   A = xi R C^2 V^2
(E = xi (RC/T) C V^2 with T = 1/f) by least squares on the relative error; R = the latch pfet's
on-resistance (bench/sweep.sh), C = the extracted C(X) + the load, V = 1.8 V. The floor F is the
residual charge left near |Vtp| after each recovery and dumped when the output flips; it is
given a logarithmic slope K because that residual is set where the pfet's subthreshold current
stops following PC, which moves by a fixed voltage per decade of ramp time (with K = 0 the fit
misses the measurements by up to 12%). L is leakage (energy x frequency). Reported: xi, B, K, L,
the frequencies where A f and L / f equal the floor, and the frequency of lowest fitted energy.
The kit cells (DC supply) are fitted with E(f) = D + P / f (switching energy plus leakage power)."""
import os
import numpy as np
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

top = os.getcwd()
sw = os.path.join(top, 'build', 'sweep')
V = 1.8


def read_tsv(path):
    rows = []
    with open(path) as f:
        next(f)
        for line in f:
            rows.append(line.rstrip('\n').split('\t'))
    return rows


gates, caps = {}, {}
for g, load, f, kind, code, e in read_tsv(os.path.join(sw, 'gates', 'energy.tsv')):
    if kind == 'code_stat' and code == 'mean':
        gates.setdefault((g, float(load)), []).append((float(f) * 1e6, float(e) * 1e-15))
    if kind == 'cap_fF' and code == 'X':
        caps[g] = float(e) * 1e-15
kit = {}
for g, load, f, kind, code, e in read_tsv(os.path.join(sw, 'kit', 'kit_energy.tsv')):
    if kind == 'pair_stat' and code == 'mean':
        kit.setdefault((g, float(load)), []).append((float(f) * 1e6, float(e) * 1e-15))
R = float(open(os.path.join(sw, 'rpfet.txt')).read())


def fit(pts, cols):
    f = np.array([p[0] for p in pts]); e = np.array([p[1] for p in pts])
    M = np.stack([c(f) for c in cols], axis=1) / e[:, None]
    coef, *_ = np.linalg.lstsq(M, np.ones_like(e), rcond=None)
    model = np.stack([c(f) for c in cols], axis=1) @ coef
    return coef, np.max(np.abs(model / e - 1))


def eng(x, unit):
    return '%.3g %s' % (x, unit)


lines = ['# PC frequency sweep: energy per cycle from 100 kHz to 100 MHz (tt, 1.8 V, 25 C)', '',
         'Made by `make reports` (`bench/sweep.sh`, then `bench/sweep_report.py`); %s.'
         % open(os.path.join(sw, 'secs.txt')).read().strip(), '',
         '2N-2N2P gates: `bench/energy.sh` on the extracted netlists, real adbuf drivers, every input code and '
         'ordered code pair (de Bruijn), equal loads on X and X_N; E = mean energy per PC cycle over the codes, '
         'drawn from PC and VPWR (the gate\'s wells; a `_sec` gate\'s DC is not counted) (the part not given back). '
         'Kit cells: `bench/kit_energy.sh`, Magic-extracted from the kit '
         'GDS, kit inv_1 drivers, 1.8 V DC supply, E = mean gate-supply energy per period over every ordered code '
         'pair (pairs that repeat a code draw leakage only). The full adder is not in the sweep: the library has '
         'no full-adder cell yet (the slot layout makes it wider than the latch-up rule allows; see README).', '',
         '## Measured energy per cycle (fJ)', '']
freqs = sorted({p[0] for v in gates.values() for p in v})
hdr = '| cell | load (fF) | ' + ' | '.join('%g MHz' % (f / 1e6) for f in freqs) + ' |'
lines += [hdr, '|---|---|' + '---|' * len(freqs)]
for src in (gates, kit):
    for (g, load), pts in sorted(src.items()):
        d = dict(pts)
        lines.append('| %s | %g | ' % (g, load) + ' | '.join('%.3f' % (d[f] * 1e15) if f in d else '' for f in freqs) + ' |')
lines += ['', '## Fit', '',
          'R(pfet) = %.0f ohm; C = extracted C(X) + load; A = xi R C^2 V^2; floor F(f) = B + K ln(f / 1 MHz).' % R, '',
          '| cell | load (fF) | C (fF) | xi | B (fJ) | K (fJ per e-fold) | L (fJ MHz) | A f = F at | L/f = F at | Af / F / L/f at 0.1 MHz (fJ) | at 100 MHz (fJ) | lowest E at (fit) | lowest E measured | worst fit error |',
          '|---|---|---|---|---|---|---|---|---|---|---|---|---|---|']
fits = {}
ff = np.logspace(5, 8, 3001)


def cross(a, b):
    """first frequency of ff where curve a passes curve b, or '-'"""
    s = np.sign(a - b)
    k = np.nonzero(s[1:] != s[:-1])[0]
    return eng(ff[k[0]] / 1e6, 'MHz') if len(k) else '-'


for (g, load), pts in sorted(gates.items()):
    (A, B, K, L), err = fit(pts, [lambda f: f, lambda f: np.ones_like(f), lambda f: np.log(f / 1e6), lambda f: 1 / f])
    C = caps[g] + load * 1e-15
    xi = A / (R * C * C * V * V)
    fits[(g, load)] = (A, B, K, L)
    floor = B + K * np.log(ff / 1e6); tot = A * ff + floor + L / ff
    fm = min(pts, key=lambda p: p[1])
    terms = ['%.2f / %.2f / %.2f' % (A * f * 1e15, (B + K * np.log(f / 1e6)) * 1e15, L / f * 1e15) for f in (1e5, 1e8)]
    lines.append('| %s | %g | %.2f | %.3g | %.3f | %.3f | %.4g | %s | %s | %s | %s | %s | %s (%.3f fJ) | %.1f%% |' % (
        g, load, C * 1e15, xi, B * 1e15, K * 1e15, L * 1e15 / 1e6, cross(A * ff, floor), cross(L / ff, floor), terms[0], terms[1],
        eng(ff[np.argmin(tot)] / 1e6, 'MHz'), eng(fm[0] / 1e6, 'MHz'), fm[1] * 1e15, 100 * err))
lines += ['', '| kit cell | load (fF) | switching D (fJ) | leakage P (nW) | D = P/f at | worst fit error |', '|---|---|---|---|---|---|']
for (g, load), pts in sorted(kit.items()):
    (D, P), err = fit(pts, [lambda f: np.ones_like(f), lambda f: 1 / f])
    fits[(g, load)] = (0.0, D, 0.0, P)
    lines.append('| %s | %g | %.3f | %.4g | %s | %.1f%% |' % (g, load, D * 1e15, P * 1e9,
                 eng(P / D / 1e6, 'MHz') if D > 0 and P > 0 else '-', 100 * err))
lines += ['', 'A "-" crossover: the term stays below the floor over the whole 100 kHz - 100 MHz range. '
          '![energy vs frequency](sweep.png)', '']

fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
for i, ((g, load), pts) in enumerate(sorted(gates.items()) + sorted(kit.items())):
    f = np.array([p[0] for p in pts]); e = np.array([p[1] for p in pts])
    A, B, K, L = fits[(g, load)]
    line, = ax.loglog(f, e * 1e15, 'o', ms=3, label='%s %g fF' % (g.split('__')[1], load))
    ax.loglog(ff, (A * ff + B + K * np.log(ff / 1e6) + L / ff) * 1e15, '-', lw=0.8, color=line.get_color())
ax.set_xlabel('PC frequency (Hz)'); ax.set_ylabel('energy per cycle (fJ)')
ax.set_title('energy per cycle vs frequency (points: ngspice, lines: fit)', fontsize=9)
ax.grid(True, which='both', lw=0.3); ax.legend(fontsize=6, ncol=2)
fig.tight_layout()
fig.savefig(os.path.join(top, 'reports', 'sweep.png'))
with open(os.path.join(top, 'reports', 'sweep.md'), 'w') as f:
    f.write('\n'.join(lines) + '\n')
print('sweep_report: reports/sweep.md, reports/sweep.png')
