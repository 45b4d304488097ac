import multiprocessing

from gotbias.sizing import devices
from gotbias.sizing.conditions import Batch

# a share of fewer cases costs a worker nearly as much as the whole batch costs one process
SHARE = 40

_pool = None
_count = 1


def start(workers: int) -> None:
    """Load the tables, then fork workers that inherit them."""
    global _pool, _count
    devices.preload()
    _count = max(1, int(workers))
    if _count > 1:
        _pool = multiprocessing.get_context("fork").Pool(_count)


def stop() -> None:
    global _pool, _count
    if _pool is not None:
        _pool.terminate()
        _pool.join()
    _pool = None
    _count = 1


def run(function, cases: list) -> list:
    return function(Batch(cases))


def each(function, cases: list) -> list:
    """function of a Batch, which returns one result a case, over cases split among the workers.

    A case gives the same result in any share, so the split does not change the figures.
    """
    cases = list(cases)
    shares = min(_count, len(cases) // SHARE)
    if _pool is None or shares < 2:
        return function(Batch(cases))
    size = -(-len(cases) // shares)
    parts = [cases[start:start + size] for start in range(0, len(cases), size)]
    found = []
    for part in _pool.starmap(run, [(function, share) for share in parts], chunksize=1):
        found += part
    return found
