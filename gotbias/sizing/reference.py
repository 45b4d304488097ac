import numpy as np

from gotbias.sizing.conditions import Batch

# the reference is ideal until the beta multiplier is sized; the trim holds it within the current spread
REFERENCE_UA = 10.0


def current(batch: Batch) -> np.ndarray:
    return REFERENCE_UA * 1e-6 * batch.scale
