import re

import numpy as np


def split_raw(file):
    """Header bytes and the values of a binary raw file, [point, vector]."""
    content = file.read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    count = int(re.search(rb"No. Variables: *(\d+)", content[:start]).group(1))
    return content[:start], np.frombuffer(content[start:], dtype="<f8").reshape(-1, count).copy()


def join_raw(file, header, values):
    points = f"No. Points: {len(values)}".encode()
    file.write_bytes(re.sub(rb"No. Points: *\d+", points, header) + values.astype("<f8").tobytes())
