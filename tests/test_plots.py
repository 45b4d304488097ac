import math

import pandas as pd
from PIL import Image

from gotbias import plots, tables


def write_table(folder, device):
    """A coarse table with an ekv-like drain current, enough for the plot to read."""
    sign = 1 if device == "nmos" else -1
    rows = []
    for temp in plots.COLOURS:
        slope = 1.3 * 8.617e-5 * (temp + 273.15)
        for length in plots.LENGTHS_UM:
            for vgs in (0.0, 0.3, 0.6, 0.9, 1.2):
                for vds in (0.0, plots.VDS):
                    drive = math.exp((vgs - 0.4) / (2 * slope))
                    level = math.log1p(drive)
                    scale = 1e-6 / length if vds > 0 else 0.0
                    rows.append(dict.fromkeys(tables.COLUMNS, 0.0) | {
                        "device": device, "corner": plots.CORNER, "temp": temp, "l": length,
                        "vsb": 0.0, "vgs": sign * vgs, "vds": sign * vds,
                        "id": sign * scale * level ** 2,
                        "gm": scale * level * drive / ((1 + drive) * slope),
                        "vdsat": sign * 0.1,
                    })
    pd.DataFrame(rows, columns=list(tables.COLUMNS)).to_csv(tables.path(folder, device, plots.CORNER), index=False)


def test_lengths_are_on_the_table_grid():
    assert set(plots.LENGTHS_UM) <= set(tables.LENGTHS_UM)


def test_plot_is_a_png_marked_as_generated(tmp_path):
    for device in plots.DEVICES:
        write_table(tmp_path, device)
    target = tmp_path / "gmid.png"

    assert plots.main([str(target), "--tables", str(tmp_path)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with Image.open(target) as image:
        assert image.info["Description"] == plots.DESCRIPTION
    first = target.read_bytes()

    assert plots.main([str(target), "--tables", str(tmp_path)]) == 0
    assert target.read_bytes() == first


def test_missing_tables_fail(tmp_path, capsys):
    target = tmp_path / "gmid.png"

    assert plots.main([str(target), "--tables", str(tmp_path / "absent")]) != 0
    assert "missing" in capsys.readouterr().err
    assert not target.exists()
