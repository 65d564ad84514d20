"""Known-answer test of bench/mi.py (make check): two equiprobable Gaussians N(-d/2, s^2) and
N(+d/2, s^2). The mutual information of the binary input and the sample is the binary-input
Gaussian-channel capacity: 0 bits at d = 0, 1 bit as d/s grows, 0.4859 bits at d/s = 2 (SNR 0 dB,
the textbook value), and in between it equals a direct trapezoid integration of the same
definition on a fine grid, an independent way of computing it.
Prints one PASS/FAIL line."""
import os
import sys
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'bench'))
from mi import mi_samples  # noqa: E402


def direct(d, s):
    l = np.linspace(-d / 2 - 12 * s, d / 2 + 12 * s, 400001)
    p0 = np.exp(-(l + d / 2) ** 2 / (2 * s * s)) / np.sqrt(2 * np.pi) / s
    p1 = np.exp(-(l - d / 2) ** 2 / (2 * s * s)) / np.sqrt(2 * np.pi) / s
    pm = (p0 + p1) / 2
    f = 0.5 * p0 * np.log2(np.where(p0 > 0, p0 / pm, 1)) + 0.5 * p1 * np.log2(np.where(p1 > 0, p1 / pm, 1))
    return np.trapezoid(f, l)


bad = []
s = 1e-6
cases = {0.0: 0.0, 2.0: 0.4859, 40.0: 1.0}
for ratio, want in cases.items():
    got = mi_samples(np.array([[[-ratio * s / 2], [ratio * s / 2]]]), s)[0]
    if abs(got - want) > 1e-3:
        bad.append(f"d/s={ratio}: {got:.5f} bits, known {want}")
for ratio in (0.5, 1.0, 3.0, 5.0):
    got = mi_samples(np.array([[[-ratio * s / 2], [ratio * s / 2]]]), s)[0]
    ref = direct(ratio * s, s)
    if abs(got - ref) > 1e-4:
        bad.append(f"d/s={ratio}: {got:.6f} bits, direct integration {ref:.6f}")
# four codes, two of them equal: at most log2(3) bits can be learnt, all of it at low noise
got = mi_samples(np.array([[[0.0], [0.0], [1e-3], [2e-3]]]), s)[0]
if abs(got - 1.5) > 1e-3:
    bad.append(f"four codes, two alike: {got:.5f} bits, known 1.5")
if bad:
    print("FAIL mi_known bench/mi.py: " + "; ".join(bad))
else:
    print("PASS mi_known bench/mi.py: two Gaussians at d/s = 0, 2, 40 give 0, 0.4859, 1 bit; d/s = 0.5..5 equal a direct integration within 1e-4 bit; 4 codes with 2 alike give 1.5 bits")
