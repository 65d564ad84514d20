"""Correlation power analysis of y = (p0^k0) & (p1^k1) on the traces of bench/cpa.sh (issue 11,
item 3: an attacker's view; reported, not gated). NumPy only.

Usage: python3 bench/cpa.py [DIR]   (DIR = build/cpa; bench/cpa.sh calls it)
       CPA_EXP experiments per case (100), CPA_NMAX traces per experiment (1000000), CPA_SEED (1)

1. Logic: in every evaluation the circuit's rails are read at mid-hold (hp12t) or 0.1 ns before
   the next input (kit) and compared with x_i = p_i ^ k_i and y = x0 & x1: a table logic.tsv per
   build and frequency (in its run folder), held by tests/judge.sh (one PASS/FAIL line each).
2. Traces: one window per input, T long, from the start of the input's driver ramp (hp12t: PC0's
   ramp-up after the input is on the sources, so the window holds the ramp-up of all four stages
   of this input and the ramp-downs of the previous input's last two stages; kit: the input
   change). NS samples a window, each the mean current over its 1/NS of the window (the charge in
   the bin over its width, from the simulator's own time points, as bench/leakage_report.py).
   The usable evaluations are the 16 ordered (previous, current) plaintext pairs of each key
   (the warm-up input of each key block is left out).
3. CPA: an experiment picks the right key (experiment e: key e mod 4), draws n = 1..NMAX
   evaluations uniformly from that key's 16 (previous, current) pairs (history included; the
   attacker knows both plaintexts), adds Gaussian noise of standard deviation sigma (A) to every
   sample, and for each key guess correlates the prediction with every sample (Pearson); the
   score of a guess is the largest |rho| over the samples. Pearson's rho needs only the running
   sums (n, sum t, sum t^2, sum h, sum h^2, sum h t), and with 16 distinct noise-free windows
   these are drawn exactly in distribution without forming the traces (draw()): how many traces
   of each pair (multinomial), the sum of their noise (Gaussian), the sum of the noise squares
   (chi-square). They are drawn at checkpoints: every n up to 200, then steps of 2% up to NMAX.
   Keys whose predictions are identical up to an affine map (|rho| = 1 between them over the 16
   pairs) cannot be told apart by any CPA with that model: they form one class, scored by its
   best member, and the right key's class is ranked. Traces to success = the first checkpoint
   from which the right class is strictly first at every later checkpoint up to NMAX; not
   reached within NMAX otherwise. Reported: the median over the experiments (">NMAX" when more
   than half did not reach), and how many reached.
   Models (intermediates x0, x1, y):  HW = HW(x0, x1) + y;  HD = HW((x ^ x_prev), (y ^ y_prev)),
   the bits that change from the previous input (2N-2N2P rails leak by history).
Seeds: experiment e of case (build, T, sigma) uses numpy default_rng([SEED, build, T_ns, sigma index, e]),
the same draws for both models.
"""
import os
import subprocess
import sys
import time
import numpy as np

t0 = time.time()
top = os.getcwd()
d = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(top, 'build', 'cpa'))
NS = 100
NEXP = int(os.environ.get('CPA_EXP', 100))
NMAX = int(os.environ.get('CPA_NMAX', 1000000))
SEED = int(os.environ.get('CPA_SEED', 1))
SIGMAS = [0.0, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]   # A per sample
BUILDS = [('plain', 'hp12t 2N-2N2P (adand2_1, ador2_1, adbuf_1)'),
          ('sec', 'hp12t _sec (adand2_sec_1, ador2_sec_1, adbuf_sec_1, DC0..DC3)'),
          ('kit', 'sky130_fd_sc_hd (xor2_1 x2, and2_1, inv_1 drivers), 1.8 V DC')]
PERIODS = [1000, 40]
VDD = 1.8
# the logic levels (item 1 above): a kit output within 10% of VDD of its rail; a 2N-2N2P pair's
# high rail above VDD/2 and its complement below
RAIL = 0.1
HALF = VDD / 2

inp = np.loadtxt(os.path.join(d, 'inputs.txt'), dtype=int)
P, K = inp[:, 1], inp[:, 2]
NIN = len(P)
USE = [c for c in range(NIN) if c % 17]          # the first input of each key block: warm-up


def hw(v):
    return np.array([bin(int(a)).count('1') for a in np.ravel(v)]).reshape(np.shape(v))


def inter(p, k):
    """intermediates: x = p ^ k (2 bits), y = x0 & x1"""
    x = p ^ k
    return x, (x & 1) & (x >> 1)


def predict(model, prev, cur, k):
    x, y = inter(cur, k)
    if model == 'HW':
        return hw(x) + y
    xp, yp = inter(prev, k)
    return hw(x ^ xp) + (y ^ yp)


MODELS = ['HW', 'HD']


def classes(model):
    """key classes: keys whose predictions over the 16 (prev, cur) pairs are affinely equal"""
    prev, cur = np.meshgrid(np.arange(4), np.arange(4), indexing='ij')
    h = np.array([predict(model, prev.ravel(), cur.ravel(), k) for k in range(4)], float)
    h -= h.mean(axis=1, keepdims=True)
    h /= np.linalg.norm(h, axis=1, keepdims=True)
    r = h @ h.T
    cl = []
    for k in range(4):
        for c in cl:
            if abs(abs(r[k, c[0]]) - 1) < 1e-9:
                c.append(k); break
        else:
            cl.append([k])
    return cl, r


def load(b, T):
    w = os.path.join(d, '%s_%d' % (b, T))
    a = np.loadtxt(os.path.join(w, 'trace.txt'))
    t = a[:, 0]
    cols = a[:, 1::2]                               # wrdata: (time, value) per vector
    return w, t, cols


def windows(t, i, starts, Tw):
    q = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))])
    edges = np.arange(NS + 1) / NS * Tw
    return np.array([np.diff(np.interp(s + edges, t, q)) / (Tw / NS) for s in starts])


def logic(b, T, t, cols):
    """every input's rails against the function: the table's header, rows and rules for tests/judge.sh"""
    Ts = T * 1e-9
    rows = []
    for c in range(NIN):
        x, y = inter(P[c], K[c])
        want = {'x0': x & 1, 'x1': x >> 1, 'y': y}
        ctx = ['logic', b, '%g' % (1e3 / T), c, P[c], K[c]]
        if b == 'kit':   # columns itot x0 x1 y; 0.1 ns before input c+1 (at (c+1) T)
            at = (c + 1) * Ts - 0.1e-9
            for j, n in ((1, 'x0'), (2, 'x1'), (3, 'y')):
                v = np.interp(at, t, cols[:, j])
                rows.append(ctx + [n, want[n], v, VDD - v if want[n] else v])   # off the model's rail
        else:            # itot a0 a0n b0 b0n a1 a1n b1 b1n x0 x0n x1 x1n y yn; rails at mid-hold
            names = 'a0 a0n b0 b0n a1 a1n b1 b1n x0 x0n x1 x1n y yn'.split()
            v = lambda n, at: np.interp(at * Ts, t, cols[:, 1 + names.index(n)])
            for i in (0, 1):
                pi, ki = P[c] >> i & 1, K[c] >> i & 1
                want['a%d' % i] = pi & (1 - ki); want['b%d' % i] = (1 - pi) & ki
            for n, at in [('a0', 1.625), ('b0', 1.625), ('a1', 1.625), ('b1', 1.625),
                          ('x0', 1.875), ('x1', 1.875), ('y', 2.125)]:
                hi, lo = (n, n + 'n') if want[n] else (n + 'n', n)
                rows.append(ctx + [n, hi, v(hi, c + at), lo, v(lo, c + at)])
    if b == 'kit':
        return ['subject', 'build', 'MHz', 'input', 'p', 'k', 'signal', 'model', 'v_V', 'off_rail_V'], rows, \
            ['off_rail_V<=%g' % (RAIL * VDD)]
    return ['subject', 'build', 'MHz', 'input', 'p', 'k', 'signal', 'high', 'high_V', 'low', 'low_V'], rows, \
        ['high_V>%g' % HALF, 'low_V<%g' % HALF]


def judge(w, head, rows, rules):
    """write w/logic.tsv and let tests/judge.sh hold it: its lines"""
    tab = os.path.join(w, 'logic.tsv')
    with open(tab, 'w') as f:
        for r in [head] + rows:
            f.write('\t'.join(str(x) for x in r) + '\n')
    return subprocess.run(['bash', os.path.join(top, 'tests', 'judge.sh'), 'cpa', tab, '-s', 'logic'] + rules,
                          capture_output=True, text=True).stdout.splitlines()


# checkpoints: every n up to 200, then steps of 2% (the resolution of "stays first" above 200)
GRID = np.unique(np.concatenate([np.arange(1, 201),
                                 np.round(200 * 1.02 ** np.arange(1, 1 + int(np.log(max(NMAX, 200) / 200) / np.log(1.02)))).astype(int)]))
GRID = np.append(GRID[GRID < NMAX], NMAX)


def draw(W, sigma, rng):
    """the running sums of one experiment at the checkpoints, drawn exactly in distribution without
    forming the traces: C[c, u] = how many of the first GRID[c] traces are pair u (multinomial
    increments), E[c, u, s] = the sum of their noise at sample s (Gaussian, variance C sigma^2),
    Q[c, s] = the sum of all noise squares (sigma^2 chi-square). Returns C, Spair = sum of the
    traces of pair u (C W + E), St, Stt."""
    npair = W.shape[0]
    dn = np.diff(GRID, prepend=0)
    dC = rng.multinomial(dn, np.full(npair, 1.0 / npair))
    C = np.cumsum(dC, axis=0)
    E = np.cumsum(np.sqrt(dC)[:, :, None] * sigma * rng.standard_normal((len(GRID), npair, NS)), axis=0)
    Q = sigma * sigma * np.cumsum(rng.chisquare(dn[:, None] * np.ones((1, NS))), axis=0)
    Spair = C[:, :, None] * W[None] + E
    St = Spair.sum(axis=1)
    Stt = (C[:, :, None] * W[None] ** 2 + 2 * W[None] * E).sum(axis=1) + Q
    return C, Spair, St, Stt


def cpa_case(sums, hyp, pairs_cl, right_cl):
    """traces to success of one experiment: hyp (4, 16) the guesses' predictions for the right
    key's 16 pairs; None when the right class is not first at NMAX"""
    C, Spair, St, Stt = sums
    n = GRID[:, None].astype(float)
    vt = n * Stt - St * St                                   # (cp, NS)
    Sh = C @ hyp.T; Shh = C @ (hyp * hyp).T                  # (cp, 4)
    Sht = np.einsum('gu,cus->cgs', hyp, Spair)               # (cp, 4, NS)
    vh = n * Shh - Sh * Sh
    with np.errstate(invalid='ignore', divide='ignore'):
        rho = (n[:, :, None] * Sht - Sh[:, :, None] * St[:, None, :]) / np.sqrt(vh[:, :, None] * vt[:, None, :])
    s = np.nan_to_num(np.abs(rho), nan=0.0).max(axis=2)     # (cp, 4) score of each guess
    ncl = max(pairs_cl.values()) + 1
    best = np.zeros((len(GRID), ncl))
    for g in range(4):
        best[:, pairs_cl[g]] = np.maximum(best[:, pairs_cl[g]], s[:, g])
    others = np.delete(best, right_cl, axis=1)
    first = best[:, right_cl] > (others.max(axis=1) if others.shape[1] else -1)
    if not first[-1]:
        return None
    fail = np.nonzero(~first)[0]
    return int(GRID[fail[-1] + 1]) if len(fail) else 1


out, tsv, logic_lines = [], [], []
allok = True
rho_rows = []
sess = {}
CL = {m: classes(m) for m in MODELS}
for b, _ in BUILDS:
    for T in PERIODS:
        w, t, cols = load(b, T)
        sess[(b, T)] = open(os.path.join(w, 'secs')).read().strip() if os.path.exists(os.path.join(w, 'secs')) else '?'
        lines = judge(w, *logic(b, T, t, cols))
        allok &= bool(lines) and all(x.startswith('PASS') for x in lines)
        print('\n'.join(lines)); logic_lines += lines
        Ts = T * 1e-9
        off = 0 if b == 'kit' else 1                 # hp12t: input c's drivers ramp up at (c+1) T
        Wall = windows(t, cols[:, 0], [(c + off) * Ts for c in USE], Ts)
        use = np.array(USE)
        for m in MODELS:
            cl, _ = CL[m]
            pairs_cl = {k: [i for i, c in enumerate(cl) if k in c][0] for k in range(4)}
            for key in range(4):
                sel = K[use] == key
                # noise-free correlation over the 16 pairs (equal weights): the asymptotic rho
                Wk = Wall[sel]; prev, cur = P[use - 1][sel], P[use][sel]
                r = []
                for g in range(4):
                    h = predict(m, prev, cur, g).astype(float)
                    hc = h - h.mean(); wc = Wk - Wk.mean(axis=0)
                    with np.errstate(invalid='ignore', divide='ignore'):
                        rr = (hc @ wc) / np.sqrt((hc @ hc) * (wc * wc).sum(axis=0))
                    r.append(np.nanmax(np.abs(rr)))
                rho_rows.append((b, T, m, key, r, Wk.std(axis=0).max()))
        # the CPA for every sigma and model; experiment e attacks key e % 4
        for si, sigma in enumerate(SIGMAS):
            res = {m: [] for m in MODELS}
            for e in range(NEXP):
                key = e % 4
                sel = K[use] == key
                Wk = Wall[sel]; prev, cur = P[use - 1][sel], P[use][sel]
                rng = np.random.default_rng([SEED, [x for x, _ in BUILDS].index(b), T, si, e])
                sums = draw(Wk, sigma, rng)       # the same draws for both models
                for m in MODELS:
                    cl, _ = CL[m]
                    pairs_cl = {k: [i for i, c in enumerate(cl) if k in c][0] for k in range(4)}
                    hyp = np.array([predict(m, prev, cur, g) for g in range(4)], float)
                    res[m].append(cpa_case(sums, hyp, pairs_cl, pairs_cl[key]))
            for m in MODELS:
                v = np.array([np.inf if x is None else x for x in res[m]])
                med = np.median(v)
                reached = int(np.isfinite(v).sum())
                tsv.append((b, 1e3 / T, m, sigma, 'inf' if not np.isfinite(med) else '%g' % med, reached, NEXP))
        print('cpa: %s %g MHz done (%.0f s)' % (b, 1e3 / T, time.time() - t0), flush=True)

# --- report
cmd = os.environ.get('CPA_CMD', 'python3 bench/cpa.py')
rep = os.path.join(top, 'build', 'reports')
os.makedirs(rep, exist_ok=True)
with open(os.path.join(rep, 'cpa.tsv'), 'w') as f:
    f.write('build\tfreq_MHz\tmodel\tsigma_A\tmedian_traces\treached\texperiments\n')
    for r in tsv:
        f.write('%s\t%g\t%s\t%g\t%s\t%d\t%d\n' % r)


def fmt(med, reached):
    return ('>%d' % NMAX if med == 'inf' else med) + ' (%d)' % reached


L = ['# An attacker\'s view: CPA of a 2-bit key addition feeding an AND (issue 11, item 3; reported, not gated)', '',
     'Made by `%s` on %s (repo at %s); the CPA: `bench/cpa.py`, %d experiments per case, up to %d traces each, '
     'seed %d (experiment e of a case uses `numpy.random.default_rng([%d, build, T_ns, sigma index, e])`; build index '
     'plain 0, sec 1, kit 2). ngspice sessions (one core each, JOBS at once): %s. Run time: simulation and '
     'extraction %s s, CPA %.0f s.'
     % (cmd, time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime()),
        os.popen('git -C %s rev-parse --short HEAD 2>/dev/null' % top).read().strip(), NEXP, NMAX, SEED, SEED,
        ', '.join('%s %g MHz %s s' % (b, 1e3 / T, sess[(b, T)]) for b, _ in BUILDS for T in PERIODS),
        os.environ.get('CPA_SPICE_SECS', '?'), time.time() - t0), '',
     'Circuit: y = (p0^k0) & (p1^k1), tt, 25 C, at 1 MHz and 25 MHz (T = 1000 and 40 ns), 5 fF on every gate output '
     '(each rail of the 2N-2N2P gates):', '']
L += ['- **%s**: %s' % (b, s) for b, s in BUILDS]
L += ['',
      '2N-2N2P builds: x_i = OR(AND(p_i, !k_i), AND(!p_i, k_i)) with the ANDs on PC1, the OR on PC2 (its _N inputs '
      'are the ANDs\' X_N), y = AND(x0, x1) on PC3; p and k from real adbuf drivers on PC0 (3 fF a rail) fed by ideal '
      'dual-rail sources on PC3 (as `bench/energy.sh`); `_sec` gates on PC_k take DC_k (`dcpulse`, `bench/model.sh`). '
      'Trace = the summed current of the PC0..PC3 (and DC0..DC3) and VPWR (the wells) sources. Kit: two xor2_1 and an and2_1, p and k '
      'through kit inv_1 (3 fF wire) from ideal PWL sources, all on one 1.8 V VPWR; trace = the VPWR current. '
      'Kit cells Magic-extracted from the kit GDS as `bench/kit_energy.sh` does (measurement only).', '',
      'Inputs: for each key 0..3 in turn, the 4 plaintexts in de Bruijn order B(4,2) plus the first again, so each '
      'key has all 16 ordered (previous, current) plaintext pairs (the first input of a key block is warm-up). '
      'One window of T per input from its drivers\' ramp-up (hp12t: PC0 of the period after the input reaches the '
      'sources, so the window holds the ramp-ups of this input\'s four stages and the ramp-downs of the previous '
      'input\'s last two; kit: the input change), %d samples a window, each the mean current over its 1/%d '
      '(charge in the bin over its width). Noise: Gaussian, sigma in A per sample, added to every sample of every '
      'drawn trace.' % (NS, NS), '',
      'Models (intermediates x = p ^ k, y = x0 & x1, all known from the plaintext and a key guess): '
      '**HW** = HW(x0, x1) + y; **HD** = HW(x ^ x_prev) + (y ^ y_prev), the bits that change from the previous '
      'input, which the attacker knows. Score of a guess = max over the samples of |Pearson rho|. '
      'Running sums drawn exactly in distribution (pair counts multinomial, noise sums Gaussian, noise squares '
      'chi-square; see `bench/cpa.py`) at checkpoints: every n up to 200, then steps of 2%%. '
      'Traces to success = the first checkpoint from which the right key (its class) ranks strictly first at every '
      'later checkpoint up to %d; table: median over the %d experiments (each key attacked in a quarter of them), in brackets how many '
      'reached; ">%d" when fewer than half did.' % (NMAX, NEXP, NMAX), '',
      '## Logic', '']
L += ['    ' + x for x in logic_lines]
L += ['', '## Key classes', '']
for m in MODELS:
    cl, r = CL[m]
    L.append('- %s: classes %s; |rho| between the guesses\' predictions over the 16 pairs: %s' % (
        m, ' '.join('{%s}' % ','.join(map(str, c)) for c in cl),
        '; '.join('k%d-k%d %.3f' % (a, b, abs(r[a, b])) for a in range(4) for b in range(a + 1, 4))))
L += ['', 'A class of more than one key cannot be split by the model (|rho| = 1); a pair with |rho| near 1 '
      '(k and k^3 under HW) is split only by the small difference, which needs many traces.', '']
for m in MODELS:
    L += ['## Median traces to rank the right key first, model %s' % m, '',
          '| build | f (MHz) | ' + ' | '.join('sigma %g A' % s for s in SIGMAS) + ' |',
          '|---|---|' + '---|' * len(SIGMAS)]
    for b, _ in BUILDS:
        for T in PERIODS:
            row = [fmt(r[4], r[5]) for r in tsv if r[0] == b and r[1] == 1e3 / T and r[2] == m]
            L.append('| %s | %g | ' % (b, 1e3 / T) + ' | '.join(row) + ' |')
    L.append('')
L += ['Why the low-noise columns are not monotone: the score is the best |rho| over all %d samples of the window, '
      'and Pearson\'s rho is blind to scale. Without noise (or with noise far below a sample\'s spread) a sample '
      'whose data-dependent part is tiny (leakage, solver residue) counts as much as the switching peaks, and '
      'with only 16 distinct windows per key a wrong key can fit one of those samples better than the right key '
      'fits any; noise drowns those small samples first and leaves the contest to the large ones, which can favour '
      'the right key. Compare the signal spread below with sigma. At the largest sigma, a few experiments '
      '"reach" by chance (the right key happens to lead at the last checkpoints; about a quarter with 4 keys).'
      % NS, '']
L += ['## Noise-free correlation (the asymptote)', '',
      'max over samples of |rho| between the noise-free windows of the 16 pairs and each guess\'s prediction, per '
      'right key; the right key\'s column first. With rho_right well above the rest few traces suffice at low noise; '
      'rho_right <= the best wrong guess means the largest-|rho| sample favours a wrong key without noise. '
      'Signal spread = the largest, over the samples, standard deviation of the noise-free sample over the 16 '
      'pairs: the data-dependent current an attacker has to find under the noise sigma.', '',
      '| build | f (MHz) | model | right key | rho right | rho other guesses | signal spread (A) |',
      '|---|---|---|---|---|---|---|']
for b, T, m, key, r, spread in rho_rows:
    L.append('| %s | %g | %s | %d | %.3f | %s | %.3g |' % (b, 1e3 / T, m, key, r[key],
             ' '.join('k%d %.3f' % (g, r[g]) for g in range(4) if g != key), spread))
L += ['', 'Every case is in `build/reports/cpa.tsv`: build, freq_MHz, model, sigma_A, median_traces (inf: not '
      'reached by half), reached, experiments.', '']
with open(os.path.join(rep, 'cpa.md'), 'w') as f:
    f.write('\n'.join(L))
print('cpa: %s, build/reports/cpa.md, build/reports/cpa.tsv, CPA %.0f s' % ('logic PASS' if allok else 'logic FAIL', time.time() - t0))
