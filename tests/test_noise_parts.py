# ------------------------------------------------------------------------------
# test_noise_parts.py: tests of the per-device noise contributions
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError
from dowsefe.noise import contributions, largest, noise_part, read_raw

MOS = "onoise.m.xc1.xopen.xfb.xm6.msky130_fd_pr__nfet_01v8"


def write_raw(path, names, data, flags="real", count=None, points=None, cut=0):
    count = len(names) if count is None else count
    points = data.shape[0] if points is None else points
    header = (f"Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: {flags}\n"
              f"No. Variables: {count}\nNo. Points: {points}\nVariables:\n" +
              "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names)) + "Binary:\n")
    body = np.ascontiguousarray(data, dtype="<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(header.encode("ascii") + body[:len(body) - cut])


def sweep():
    return np.logspace(1, 8, 141)


def white(parts):
    # frequency, total and named parts of white densities; the total is their rss
    frequency = sweep()
    names = ["frequency", "inoise_spectrum"] + list(parts) + ["onoise_spectrum"]
    columns = [frequency, np.ones_like(frequency)] + [np.full_like(frequency, value) for value in parts.values()]
    columns.append(np.full_like(frequency, np.sqrt(sum(np.square(list(parts.values()))))))
    return names, np.column_stack(columns)


def test_raw_round_trip(tmp_path):
    names, data = white({MOS: 3e-9, "onoise_d.xs1.dl": 4e-9})
    write_raw(tmp_path / "n.raw", names, data)
    read_names, read_data = read_raw(tmp_path / "n.raw")
    assert read_names == names
    assert np.array_equal(read_data, data)


@pytest.mark.parametrize("change", ["cut", "complex", "count", "points", "missing"])
def test_raw_garbled(tmp_path, change):
    names, data = white({MOS: 3e-9})
    path = tmp_path / "n.raw"
    if change == "cut":
        write_raw(path, names, data, cut=8)
    if change == "complex":
        write_raw(path, names, data, flags="complex")
    if change == "count":
        write_raw(path, names, data, count=len(names) + 1)
    if change == "points":
        write_raw(path, names, data, points=data.shape[0] + 1)
    if change == "missing":
        path = tmp_path / "absent.raw"
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("name, part", [
    (MOS, ("fb_M6", "total")),
    (MOS + ".1overf", ("fb_M6", "flicker")),
    (MOS + ".id", ("fb_M6", "source")),
    ("onoise.m.xc0.xopen.xbias.xm11.msky130_fd_pr__pfet_01v8_lvt", ("bias_M11", "total")),
    ("onoise_r.xc1.xopen.xsh.xr2a.rbody", ("sh_R2", "total")),
    ("onoise_r.xc1.xopen.xsh.xr2f.rhead_thermal", ("sh_R2", "source")),
    ("onoise_r.xc1.xopen.xsh.xrd3.rbody", ("sh_RD3", "total")),
    ("onoise_r.xc1.xopen.xbias.xr3.rend1_1overf", ("bias_R3", "flicker")),
    ("onoise_d.xs1.dl", ("sensor_diode", "total")),
    ("onoise_d.xs1.dl_id", ("sensor_diode", "source")),
    ("onoise_rb1", ("bench_rb", "total")),
    ("onoise_spectrum", None),
    ("inoise_spectrum", None),
    ("frequency", None),
])
def test_noise_part_names(name, part):
    assert noise_part(name) == part


def test_contributions_known_answer():
    # white densities over 10 Hz to 100 MHz, 1 uV per electron
    names, data = white({MOS: 3e-9, MOS + ".id": 3e-9, MOS + ".1overf": 0.0,
                         "onoise_r.xc1.xopen.xsh.xr2a.rbody": 1e-9, "onoise_r.xc1.xopen.xsh.xr2b.rbody": 2e-9,
                         "onoise_d.xs1.dl": 4e-9})
    # the .id sub-source is part of the MOS total, so the real total leaves it out once
    data[:, names.index("onoise_spectrum")] = np.sqrt(9 + 1 + 4 + 16) * 1e-9
    total, parts = contributions(names, data, 1e-6)
    band = np.sqrt(1e8 - 10) / 1e-6
    assert total == pytest.approx(np.sqrt(30) * 1e-9 * band, rel=1e-9)
    assert parts["fb_M6"][0] == pytest.approx(3e-9 * band, rel=1e-9)
    assert parts["fb_M6"][1] == 0.0
    assert parts["sh_R2"][0] == pytest.approx(np.sqrt(5) * 1e-9 * band, rel=1e-9)
    assert parts["sensor_diode"][0] == pytest.approx(4e-9 * band, rel=1e-9)
    assert np.sqrt(sum(value**2 for value, _ in parts.values())) == pytest.approx(total, rel=1e-9)


def test_largest_in_both_orders():
    small, big = ("a_M1", (10.0, 0.0)), ("b_M2", (20.0, 0.0))
    for parts in (dict([small, big]), dict([big, small])):
        assert [group for group, _ in largest(parts, 2)] == ["b_M2", "a_M1"]
        assert largest(parts, 1) == [big]
    with pytest.raises(MeasureError):
        largest(dict([small]), 0)


def test_contributions_need_parts_and_total():
    names, data = white({MOS: 3e-9})
    with pytest.raises(MeasureError):
        contributions(names[:-1], data[:, :-1], 1e-6)
    bare = [0, 1, len(names) - 1]
    with pytest.raises(MeasureError):
        contributions([names[index] for index in bare], data[:, bare], 1e-6)
