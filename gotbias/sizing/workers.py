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
    return split(function, cases, run)


def split(function, items: list, share=None) -> list:
    """function of a list of items, which returns one result an item, over items split among the workers;
    share(function, part) calls it on a part, and by default passes the part as it is."""
    items = list(items)
    share = share or call
    shares = min(_count, len(items) // SHARE)
    if _pool is None or shares < 2:
        return share(function, items)
    size = -(-len(items) // shares)
    parts = [items[start:start + size] for start in range(0, len(items), size)]
    found = []
    for part in _pool.starmap(share, [(function, part) for part in parts], chunksize=1):
        found += part
    return found


def call(function, items: list) -> list:
    return function(items)
