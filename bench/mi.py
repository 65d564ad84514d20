"""Mutual information between a gate's input and one noisy sample of its supply current,
with the paper's entropy formulas (Moradi et al., section 3.3, eqs. 3 and 4):

  I(S; L) = H[S] - H[S | L],
  H[S | L] = - sum_s Pr[s] sum_v Pr[v] int Pr[l | s, v] log2 Pr[s | l, v] dl,
  Pr[s | l, v] = Pr[l | s, v] Pr[s] / sum_s' Pr[l | s', v] Pr[s'],

where s is the input code of the evaluated cycle, v the code before it (known to the
adversary), and l = i(s, v, t) + n, n ~ N(0, sigma^2). The integral over each Gaussian is
done by Gauss-Hermite quadrature (numerical integration over the Gaussian mixture, not a
histogram), for every time sample t at once.

  mi_samples(means, sigma)  means[v, s, t] (A), equal priors -> I[t] in bits
Used by bench/leakage_report.py; tests/mi_known.py checks it on a case with a known answer.
"""
import numpy as np

GH_X, GH_W = np.polynomial.hermite.hermgauss(96)   # nodes/weights for int e^{-x^2} f(x) dx


def mi_samples(means, sigma):
    """Mutual information (bits) per time sample: means has shape (V, S, T) with equal Pr[v]
    and Pr[s]; sigma is the noise standard deviation (same unit as means)."""
    m = np.asarray(means, dtype=float)
    nv, ns, nt = m.shape
    h_cond = np.zeros(nt)
    for v in range(nv):
        mu = m[v]                                          # (S, T)
        for s in range(ns):
            # l = mu_s + sqrt(2) sigma x_k for every node k: (K, T)
            l = mu[s][None, :] + np.sqrt(2.0) * sigma * GH_X[:, None]
            # log Pr[l | s'] up to a common factor, for every s': (S, K, T)
            e = -((l[None, :, :] - mu[:, None, :]) ** 2) / (2.0 * sigma * sigma)
            top = e[s]
            mx = e.max(axis=0)
            lse = mx + np.log(np.exp(e - mx).sum(axis=0))
            log2_post = (top - lse) / np.log(2.0)          # log2 Pr[s | l, v]  (K, T)
            h_cond -= (GH_W[:, None] * log2_post).sum(axis=0) / np.sqrt(np.pi) / ns / nv
    return np.log2(ns) - h_cond
