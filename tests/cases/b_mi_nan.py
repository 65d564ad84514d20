"""bench/mi.py made to fail (tests/suite_faults.sh): every sample a NaN, as a broken mi_samples would give."""
import numpy as np


def mi_samples(means, sigma):
    return np.full(np.asarray(means).shape[2], np.nan)
