"""Known-answer test of bench/mi.py (make check): two equiprobable Gaussians N(-d/2, s^2) and
N(+d/2, s^2). The mutual information of the binary input and the sample is the binary-input
Gaussian-channel capacity: 0 bits at d = 0, 1 bit as d/s grows, 0.4859 bits at d/s = 2 (SNR 0 dB,
the textbook value), and in between it equals a direct trapezoid integration of the same
definition on a fine grid, an independent way of computing it.
Writes build/mi_known/mi_known.tsv, a row per case: the bits computed, the reference (known or
integrated), their difference and its tolerance; tests/judge.sh prints the one PASS/FAIL line."""
import os
import subprocess
import sys
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'bench'))
from mi import mi_samples  # noqa: E402

# tolerances, bits (README, "What `make check` runs, per cell": the known 0, 0.4859 and 1 bit,
# as printed, and a direct integration)
KNOWN_TOL = 1e-3
DIRECT_TOL = 1e-4


def direct(d, s):
    l = np.linspace(-d / 2 - 12 * s, d / 2 + 12 * s, 400001)
    p0 = np.exp(-(l + d / 2) ** 2 / (2 * s * s)) / np.sqrt(2 * np.pi) / s
    p1 = np.exp(-(l - d / 2) ** 2 / (2 * s * s)) / np.sqrt(2 * np.pi) / s
    pm = (p0 + p1) / 2
    f = 0.5 * p0 * np.log2(np.where(p0 > 0, p0 / pm, 1)) + 0.5 * p1 * np.log2(np.where(p1 > 0, p1 / pm, 1))
    return np.trapezoid(f, l)


rows = []   # (case, bits, reference, tolerance)
s = 1e-6
for ratio, want in {0.0: 0.0, 2.0: 0.4859, 40.0: 1.0}.items():
    got = mi_samples(np.array([[[-ratio * s / 2], [ratio * s / 2]]]), s)[0]
    rows.append((f"d/s={ratio} known", got, want, KNOWN_TOL))
for ratio in (0.5, 1.0, 3.0, 5.0):
    got = mi_samples(np.array([[[-ratio * s / 2], [ratio * s / 2]]]), s)[0]
    rows.append((f"d/s={ratio} direct integration", got, direct(ratio * s, s), DIRECT_TOL))
# four codes, two of them equal: at most log2(3) bits can be learnt, all of it at low noise
got = mi_samples(np.array([[[0.0], [0.0], [1e-3], [2e-3]]]), s)[0]
rows.append(("four codes two alike known", got, 1.5, KNOWN_TOL))

out = os.path.join('build', 'mi_known')
os.makedirs(out, exist_ok=True)
table = os.path.join(out, 'mi_known.tsv')
with open(table, 'w') as f:
    f.write('module\tcase\tbits\treference\terror\ttol\n')
    for case, got, ref, tol in rows:
        # repr: the full double (nan stays nan, which the judge fails)
        f.write(f"bench/mi.py\t{case}\t{float(got):.6f}\t{float(ref):.6f}\t{float(abs(got - ref))!r}\t{tol!r}\n")
subprocess.run(['bash', os.path.join(HERE, 'judge.sh'), 'mi_known', table, '-s', 'bench/mi.py', 'error<=tol'], check=True)
