"""Mutual information per sample under Gaussian noise (issue 12), from the supply-current traces
that bench/sweep.sh keeps: writes reports/leakage.md and reports/leakage.png. Needs NumPy and
matplotlib (bench/requirements.txt, installed by make reports); the MI itself is bench/mi.py.

Traces: 2N-2N2P gates (adbuf_1, adand2_1, adxor2_1, and the leak-resistant adbuf_sec_1 and
adand2_sec_1): the current the gate draws from its PC, one window per evaluated cycle from the
start of its PC ramp-up (as bench/energy.sh integrates); kit nand2_1, xor2_1: the current of
the gate's DC supply, one window per period from the input change. Each window is resampled to
NS points. s = the cycle's input code, v = the code before
it (every ordered pair occurs once, de Bruijn); the sample at point t is l = i(s, v, t) + noise.
For each noise sigma the MI of every sample is computed (bench/mi.py, eq. 4 with v known) and
the worst (largest) over the cycle is reported with its time; the noise threshold is the sigma
above which the worst sample's MI stays below BOUND bits (log-interpolated on the sigma grid)."""
import os
import sys
import numpy as np
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mi import mi_samples  # noqa: E402

top = os.getcwd()
sw = os.path.join(top, 'build', 'sweep')
NS = 400
BOUND = 0.01
SIGMAS = np.logspace(-9, -3, 25)
LOADS = (5, 10)


def windows(trace, col, starts, T):
    """each sample = the mean current over its 1/NS of the window (the charge in the bin over
    its width), from the simulator's own time points, so no spike falls between samples"""
    d = np.loadtxt(trace)
    t, i = d[:, 0], d[:, col]
    q = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))])
    edges = np.arange(NS + 1) / NS * T
    return np.array([np.diff(np.interp(s + edges, t, q)) / (T / NS) for s in starts])


def means(wins, pairs, ncodes):
    m = np.zeros((ncodes, ncodes, NS)); seen = np.zeros((ncodes, ncodes), bool)
    for w, (v, s) in zip(wins, pairs):
        m[v, s] = w; seen[v, s] = True
    if not seen.all():
        raise SystemExit('leakage_report: not every code pair in the trace')
    return m


results = {}   # (cell, load, T_ns) -> (mi[sigma, t], T)
for name in sorted(os.listdir(os.path.join(sw, 'gates'))):
    p = os.path.join(sw, 'gates', name)
    if not os.path.exists(os.path.join(p, 'trace.txt')):
        continue
    g, T = name.rsplit('_', 1); T = float(T) * 1e-9
    seq = [int(x) for x in open(os.path.join(p, 'seq.txt')).read().split()]
    n = max(seq) + 1
    starts = [c * T + T / 4 for c in range(2, len(seq) + 1)]
    pairs = [(seq[c - 2], seq[c - 1]) for c in range(2, len(seq) + 1)]
    for k, load in enumerate(LOADS):
        m = means(windows(os.path.join(p, 'trace.txt'), 2 * k + 1, starts, T), pairs, n)
        results[('hp12t__' + g, load, T)] = np.array([mi_samples(m, s) for s in SIGMAS])
for name in sorted(os.listdir(os.path.join(sw, 'kit'))):
    p = os.path.join(sw, 'kit', name)
    if not (name.startswith('f') and os.path.exists(os.path.join(p, 'trace.txt'))):
        continue
    T = float(name[1:]) * 1e-9
    col = 1
    for line in open(os.path.join(p, 'seq.txt')):
        c, *codes = line.split(); seq = [int(x) for x in codes]
        n = max(seq) + 1
        starts = [k * T for k in range(1, len(seq))]
        pairs = [(seq[k - 1], seq[k]) for k in range(1, len(seq))]
        for load in LOADS:
            m = means(windows(os.path.join(p, 'trace.txt'), col, starts, T), pairs, n)
            results[('sky130_fd_sc_hd__' + c, load, T)] = np.array([mi_samples(m, s) for s in SIGMAS])
            col += 2


# the routed PRESENT S-box, plain and from _sec gates (bench/sbox_spice.sh with SBOX_FULL, tt,
# T = 40 ns): the current of every supply summed (PC0..PC3, DC0..DC3 and VPWR, which feeds the
# entry and exit cells' static parts: column 1) and VPWR's alone (column 3), one window a period
# from PC0's rise; s = the input entering then, v = the one before, whose last two levels
# evaluate in the same window
for tag, label in (('sbox', 'PRESENT S-box (routed, hp12t)'), ('sbox_sec', 'PRESENT S-box (routed, hp12t _sec)')):
    sb = os.path.join(top, 'build', 'bench', tag + '_tt')
    if not os.path.exists(os.path.join(sb, 'sbox_mi.txt')):
        continue
    T = 40e-9
    seq = [int(x) for x in open(os.path.join(sb, 'sbox_mi_seq.txt')).read().split()]
    starts = [j * T for j in range(2, len(seq))]
    pairs = [(seq[j - 1], seq[j]) for j in range(2, len(seq))]
    for col, part in ((1, 'all supplies'), (3, 'VPWR alone')):
        m = means(windows(os.path.join(sb, 'sbox_mi.txt'), col, starts, T), pairs, 16)
        results[(label + ', ' + part, 0, T)] = np.array([mi_samples(m, s) for s in SIGMAS])


def threshold(curve):
    """sigma above which the curve (max MI over samples) stays below BOUND."""
    above = np.nonzero(curve >= BOUND)[0]
    if len(above) == 0:
        return SIGMAS[0], '<'
    k = above[-1]
    if k == len(SIGMAS) - 1:
        return SIGMAS[-1], '>'
    a, b = np.log10(curve[k]), np.log10(max(curve[k + 1], 1e-30))
    x = (np.log10(BOUND) - a) / (b - a)
    return 10 ** (np.log10(SIGMAS[k]) + x * (np.log10(SIGMAS[k + 1]) - np.log10(SIGMAS[k]))), ''


cells = sorted({k[0] for k in results}, key=lambda c: (c.startswith('sky'), c))
periods = sorted({k[2] for k in results})
lines = ['# Information leakage: mutual information per sample under Gaussian noise', '',
         'Made by `make reports` (`bench/sweep.sh` traces, then `bench/leakage_report.py`, MI by `bench/mi.py`, '
         'checked on a known answer by `tests/mi_known.py` in `make check`).', '',
         'Supply current: 2N-2N2P gates, the current the gate draws from its own PC (extracted netlist, real adbuf '
         'drivers, equal loads on X and X_N); kit cells, the gate\'s DC supply (kit inv_1 drivers). One window per '
         'evaluated cycle (2N-2N2P: from the start of PC\'s ramp-up; kit: from the input change), %d samples a '
         'window, each the mean current over its 1/%d of the window (the charge in it over its width, as an '
         'acquisition at that rate with an ideal anti-alias filter records it). s = the input code of the cycle, v = the code before it, known to the adversary as in the '
         'paper\'s eq. 4; every ordered (v, s) occurs once; Pr[s], Pr[v] uniform. MI = H[S] - H[S|L] per sample, '
         'integrated over each Gaussian of the mixture by Gauss-Hermite quadrature (96 nodes); noise sigma from '
         '1e-9 A to 1e-3 A, %d values. Worst sample = the largest MI over the window. Noise threshold = the sigma '
         'above which the worst sample carries less than %g bit. The routed PRESENT S-box (`bench/sbox_spice.sh` with SBOX_FULL, tt, T = 40 ns, every ordered pair of its 16 inputs), plain and from the `_sec` gates (with DC0..DC3), is the current of every supply summed (PC0..PC3, DC0..DC3 and VPWR, the DC supply of its entry and exit cells\' static parts and of the wells), and in a row of its own VPWR\'s alone, over one period from PC0\'s rise, listed under its wiring.'
         % (NS, NS, len(SIGMAS), BOUND), '',
         '## Noise threshold (A) by PC / clock frequency', '']
lines += ['| cell | load (fF) | ' + ' | '.join('%g MHz' % (1e-6 / T) for T in periods) + ' |',
          '|---|---|' + '---|' * len(periods)]
def loads_of(c):
    return sorted({k[1] for k in results if k[0] == c})


def main_load(c):   # the 10 fF copy, or the S-box's one (0: its own wiring)
    return 10 if 10 in loads_of(c) else loads_of(c)[0]


for c in cells:
    for load in loads_of(c):
        row = []
        for T in periods:
            r = results.get((c, load, T))
            if r is None:
                row.append(''); continue
            s, q = threshold(r.max(axis=1))
            row.append('%s%.2g' % (q, s))
        lines.append('| %s | %s | ' % (c, load or 'its wiring') + ' | '.join(row) + ' |')
lines += ['', 'The input entropy H[S] is 1 bit for adbuf (2 codes) and 2 bits for the 2-input cells; \'<\' means '
          'below the whole sigma grid, \'>\' above it.', '',
          '## Worst sample at sigma = 1e-6 A (10 fF loads)', '',
          '| cell | f (MHz) | worst MI (bits) | at (ns into the window) | worst MI at 1e-9 A | at 1e-4 A |', '|---|---|---|---|---|---|']
i6 = int(np.argmin(np.abs(SIGMAS - 1e-6))); i9 = 0; i4 = int(np.argmin(np.abs(SIGMAS - 1e-4)))
for c in cells:
    for T in periods:
        r = results.get((c, main_load(c), T))
        if r is None:
            continue
        t = int(np.argmax(r[i6]))
        lines.append('| %s | %g | %.4f | %.3g | %.4f | %.2e |' % (c, 1e-6 / T, r[i6, t], t / NS * T * 1e9, r[i9].max(), r[i4].max()))
lines += ['', '![MI vs noise](leakage.png)', '',
          'The curves (worst-sample MI vs sigma, 10 fF) are in `leakage.png`: one panel a cell, one line a frequency.', '']
fig, axs = plt.subplots(1, len(cells), figsize=(3 * len(cells), 3.2), dpi=80, sharey=True)
for ax, c in zip(np.atleast_1d(axs), cells):
    mine = [T for T in periods if (c, main_load(c), T) in results]   # the S-box has 25 MHz only
    for T in mine[::3] + ([mine[-1]] if (len(mine) - 1) % 3 else []):
        r = results[(c, main_load(c), T)]
        ax.loglog(SIGMAS, np.maximum(r.max(axis=1), 1e-12), label='%g MHz' % (1e-6 / T))
    ax.axhline(BOUND, color='k', lw=0.5, ls=':')
    ax.set_title(c.replace('sky130_fd_sc_hd__', 'kit ').replace(' (routed, hp12t)', '').replace(' (routed, hp12t _sec)', ' _sec'), fontsize=8)
    ax.set_xlabel('noise sigma (A)', fontsize=7); ax.set_ylim(1e-8, 3); ax.grid(True, lw=0.3)
    ax.tick_params(labelsize=6)
np.atleast_1d(axs)[0].set_ylabel('worst-sample MI (bits)', fontsize=7)
np.atleast_1d(axs)[0].legend(fontsize=6)
fig.tight_layout()
fig.savefig(os.path.join(top, 'reports', 'leakage.png'))
# the attacker's view (bench/cpa.sh, issue 11 item 3), when it has been run: its report as a
# section of this one, headings one level down
cpa = os.path.join(top, 'build', 'reports', 'cpa.md')
if os.path.exists(cpa):
    lines += [('#' + l) if l.startswith('#') else l for l in open(cpa).read().splitlines()] + ['']
with open(os.path.join(top, 'reports', 'leakage.md'), 'w') as f:
    f.write('\n'.join(lines) + '\n')
print('leakage_report: reports/leakage.md, reports/leakage.png')
