# ------------------------------------------------------------------------------
# test_post.py: tests of the bench figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError, post
from test_noise_parts import write_raw

ELECTRON = 1.602177e-19


def shaped(t, start, height, tau=1e-6):
    # CR-RC pulse of the given height, peaking tau after start, falling
    x = np.clip((t - start) / tau, 0, None)
    return -height * x * np.exp(1 - x)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value.split()[0]))
    return values


# a running channel's rest levels, each level a distinct value
RUNNING = {"pre_hi": 1.0, "vref_pre": 0.95, "in": 1.2, "out": 1.15, "sho": 0.69, "vref_sh": 0.70}


def add_running(columns, channels, vdd=1.8):
    # fill each channel's rest levels not already in the record; vref_pre 50 mV under pre_hi at rest
    t = columns["time"]
    for _, nodes in channels:
        for level, column in nodes.items():
            if column in columns:
                continue
            value = RUNNING[level]
            if level == "vref_pre" and nodes["pre_hi"] in columns:
                value = columns[nodes["pre_hi"]][0] - 0.05
            columns[column] = np.full_like(t, value)
    columns["v(vdd)"] = np.full_like(t, vdd)
    return columns


def pulse_record(gains_mv_fc, leak=1e-9, polarity=1):
    t = np.arange(0, 150e-6, 10e-9)
    columns = {"time": t}
    for index, gain in enumerate(gains_mv_fc):
        v = np.full_like(t, 1.2)
        for start, electrons in ((5e-6, 1000), (45e-6, 25000), (85e-6, 250000)):
            v += polarity * shaped(t, start, gain * 1e12 * electrons * ELECTRON)
        columns[f"v(out{index})"] = v
    columns["i(vs1)"] = np.full_like(t, leak)
    # pre_hi steps up by Q/Cf and decays; pre follows it at 0.98
    pre_hi = np.full_like(t, 1.06)
    for start, electrons in ((5e-6, 1000), (45e-6, 25000), (85e-6, 250000)):
        pre_hi += np.where(t >= start, electrons * ELECTRON / 0.345e-12 * np.exp(-(t - start) / 80e-6), 0.0)
    columns["v(xc1.pre_hi)"] = pre_hi
    columns["v(xc1.xopen.pre)"] = 0.98 * pre_hi - 0.4
    columns["v(xc1.vtune)"] = np.full_like(t, 1.35)
    columns["vdsat_tune"] = np.full_like(t, -0.12)
    return add_running(columns, post.TWO_CHANNELS)


def test_pulses_known_answer_both_channels(tmp_path, capsys):
    write(tmp_path / "pulses.txt", pulse_record([10.0, 8.0]))
    post.pulses(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["events_ok"] == [3, 3]
    assert values["gain_mv_fc"] == pytest.approx([10.0, 8.0], rel=2e-3)
    assert values["tpeak_us"] == pytest.approx([1.0, 1.0], abs=0.01)
    # x e^(1-x) falls under 2% at x = 6.83
    assert values["recovery_us"] == pytest.approx([6.83, 6.83], abs=0.05)
    # largest departure 10 us after the charge: 10 e^-9 of the height
    assert values["pz_residual_pct"] == pytest.approx([100 * 10 * np.exp(-9)] * 2, rel=1e-2)
    assert values["leak_na"] == pytest.approx([1.0])
    assert values["follower_ratio_25k"] == pytest.approx([0.98], rel=1e-6)
    assert values["follower_ratio_fs"] == pytest.approx([0.98], rel=1e-6)


def test_pulses_without_preamp_nodes_fails(tmp_path):
    columns = pulse_record([10.0, 10.0])
    del columns["v(xc1.xopen.pre)"]
    write(tmp_path / "pulses.txt", columns)
    with pytest.raises(MeasureError, match="xopen.pre"):
        post.pulses(str(tmp_path))


def test_pulses_wrong_polarity_fails(tmp_path):
    write(tmp_path / "pulses.txt", pulse_record([10.0, 10.0], polarity=-1))
    with pytest.raises(MeasureError, match="wrong polarity"):
        post.pulses(str(tmp_path))


def test_pulses_wrong_leakage_fails(tmp_path):
    write(tmp_path / "pulses.txt", pulse_record([10.0, 10.0], leak=0.33e-9))
    with pytest.raises(MeasureError, match="leakage"):
        post.pulses(str(tmp_path))


def test_pulses_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.pulses(str(tmp_path))


def inl_record(extra_at=None, extra=0.0, pre_hi_shift=0.0):
    # 10 ns points from 3 us before each charge to 12 us after it, 10 us steps between
    dense = [np.arange(start - 3e-6, start + 12e-6, 10e-9) for start in post.INL_STARTS]
    t = np.unique(np.concatenate(dense + [np.arange(0, post.INL_STARTS[-1] + 12e-6, 10e-6)]))
    straight, bowed = np.full_like(t, 1.2), np.full_like(t, 1.2)
    for start, electrons in post.inl_events():
        height = 1e13 * electrons * ELECTRON
        straight += shaped(t, start, height)
        bowed += shaped(t, start, height + (extra if electrons == extra_at else 0.0))
    # pre_hi of the 1 nA channel steps by pre_hi_shift after the first charge
    pre_hi = 1.0 + pre_hi_shift * (t > post.INL_STARTS[0] + 1e-3)
    return add_running({"time": t, "v(out0)": straight, "v(out1)": bowed, "v(xc1.pre_hi)": pre_hi,
                        "i(vs1)": np.full_like(t, 1e-9)}, post.TWO_CHANNELS)


def test_inl_of_a_known_bow(tmp_path, capsys):
    # 1% of full scale added to the 100,000 e height only
    write(tmp_path / "inl.txt", inl_record(100000, 0.01 * 1e13 * 250000 * ELECTRON))
    post.inl(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["inl_pct"][0] < 0.05
    assert values["rest_prehi_mv"] == [0.0, 0.0]
    # least-squares line through eleven points with one raised by 1% FS
    charges = np.array(post.INL_CHARGES, float)
    heights = charges.copy()
    heights[4] += 0.01 * 250000
    fit = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(heights - np.polyval(fit, charges))) / np.polyval(fit, 250000) * 100
    assert values["inl_pct"][1] == pytest.approx(expected, rel=0.02)
    assert 0.8 < values["inl_pct"][1] < 1.0


def test_inl_charges_spread_evenly_four_ms_apart():
    assert post.INL_CHARGES[0] == 1000 and post.INL_CHARGES[-1] == 250000
    assert np.allclose(np.diff(post.INL_CHARGES[1:]), 25000)
    assert np.allclose(np.diff(post.INL_STARTS), 4e-3)


@pytest.mark.parametrize("shift", [6e-3, -6e-3])
def test_inl_fails_on_a_channel_not_back_at_rest(tmp_path, capsys, shift):
    write(tmp_path / "inl.txt", inl_record(pre_hi_shift=shift))
    with pytest.raises(MeasureError, match="from rest"):
        post.inl(str(tmp_path))
    assert figures(capsys.readouterr().out)["rest_prehi_mv"][1] == pytest.approx(6.0)


def test_inl_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.inl(str(tmp_path))


def test_leakage_shift_and_gain_change(tmp_path, capsys):
    t = np.arange(0, 40e-6, 10e-9)
    height = 1e13 * 25000 * ELECTRON
    write(tmp_path / "leakage.txt", add_running({
        "time": t,
        "v(out0)": 1.20 + shaped(t, 20e-6, height),
        "v(out1)": 1.185 + shaped(t, 20e-6, 0.98 * height),
        "i(vs1)": np.full_like(t, 1e-9)}, post.TWO_CHANNELS))
    post.leakage(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["baseline_shift_mv"] == pytest.approx([15.0], rel=1e-3)
    assert values["gain_change_pct"] == pytest.approx([2.0], rel=1e-2)


BLOCK_SHARES = [0.10, 0.45, 0.01, 0.25, 0.14, 0.05]


def power_record(t, supply=-78e-6):
    columns = {"time": t, "i(vdd)": np.full_like(t, supply), "i(ven)": np.full_like(t, 1e-12)}
    # bias currents of both signs, each a distinct value: k uA or k nA for the k-th column
    for index, (_, column, scale) in enumerate(post.BIAS_CURRENTS, start=1):
        columns[column] = np.full_like(t, (-1) ** index * index / scale)
    # the split copy's supplies, unequal shares of the channel's current
    for share, (_, column) in zip(BLOCK_SHARES, post.BLOCK_SUPPLIES):
        columns[column] = np.full_like(t, share * supply)
    columns["v(out)"] = np.full_like(t, 1.1)
    return add_running(columns, post.POWER_CHANNELS)


def test_power_from_supply_current(tmp_path, capsys, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    write(tmp_path / "power.txt", power_record(t))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.power(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["power_uw"] == pytest.approx([1.8 * 79.0], rel=1e-4)
    for index, (figure, _, _) in enumerate(post.BIAS_CURRENTS, start=1):
        assert values[figure] == pytest.approx([index], rel=1e-9)
    for share, (name, _) in zip(BLOCK_SHARES, post.BLOCK_SUPPLIES):
        assert values[f"power_{name}_uw"] == pytest.approx([1.8 * 78.0 * share], rel=1e-6)


def test_power_split_that_does_not_add_up_fails(tmp_path, monkeypatch):
    # a block left out of the split copy: the blocks draw 5% less than the channel
    t = np.arange(0, 200e-6, 100e-9)
    columns = power_record(t)
    columns["i(vtune)"] = np.full_like(t, 1e-12 * -78e-6)
    write(tmp_path / "power.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="together"):
        post.power(str(tmp_path))


def test_power_with_a_bias_off_fails(tmp_path, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    columns = power_record(t)
    columns["i_shaper_tail"] = np.where(t < 150e-6, 5e-6, 1e-12)
    write(tmp_path / "power.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="i_shaper_tail"):
        post.power(str(tmp_path))


def test_power_without_supply_voltage_fails(tmp_path, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    write(tmp_path / "power.txt", power_record(t))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        post.power(str(tmp_path))


def noise_record(folder, total_scale=1.0):
    # 25k e pulses of two heights; white parts whose rss is the total (times total_scale)
    t = np.arange(0, 30e-6, 10e-9)
    height = 1e13 * 25000 * ELECTRON
    write(folder / "noise_tran.txt", add_running({
        "time": t, "v(out0)": 1.2 + shaped(t, 20e-6, height),
        "v(out1)": 1.2 + shaped(t, 20e-6, height / 2), "i(vs1)": np.full_like(t, 1e-9)}, post.TWO_CHANNELS))
    frequency = np.logspace(1, 8, 141)
    mos = "onoise.m.xc{}.xopen.xfb.xm3.msky130_fd_pr__nfet_01v8"
    for stem, channel, parts in (("noise_1na", 1, {"onoise_d.xs1.dl": 80e-9, mos: 60e-9}),
                                 ("noise_0na", 0, {mos: 40e-9, "onoise_r.xc0.xopen.xsh.xr1.rbody": 30e-9})):
        parts = {name.format(channel): value for name, value in parts.items()}
        total = total_scale * np.sqrt(sum(value**2 for value in parts.values()))
        write(folder / (stem + ".txt"), {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, total)})
        names = ["frequency"] + list(parts) + ["onoise_spectrum"]
        columns = [frequency] + [np.full_like(frequency, value) for value in parts.values()]
        write_raw(folder / (stem + ".raw"), names, np.column_stack(columns + [np.full_like(frequency, total)]))
    return height


def test_noise_of_a_white_density(tmp_path, capsys):
    height = noise_record(tmp_path)
    post.noise(str(tmp_path))
    output = capsys.readouterr().out
    values = figures(output)
    rms = np.sqrt(1e8 - 10)
    assert values["enc_e"] == pytest.approx([100e-9 * rms / (height / 2 / 25000)], rel=1e-3)
    assert values["enc_noleak_e"] == pytest.approx([50e-9 * rms / (height / 25000)], rel=1e-3)
    assert values["enc_parts_rss_1na_e"] == pytest.approx(values["enc_e"], rel=1e-9)
    assert values["enc_part_1na_sensor_diode"] == pytest.approx([80e-9 * rms / (height / 2 / 25000)], rel=1e-3)
    assert values["enc_part_1na_fb_m3"] == pytest.approx([60e-9 * rms / (height / 2 / 25000)], rel=1e-3)
    assert values["enc_part_0na_fb_m3"] == pytest.approx([40e-9 * rms / (height / 25000)], rel=1e-3)
    assert values["enc_part_0na_sh_r1"] == pytest.approx([30e-9 * rms / (height / 25000)], rel=1e-3)
    # the tail's power falls from 0 to 1 nA in this record as well: 40 nV at twice the gain, 60 nV at once
    assert "fb_M3" in output.split("0 -> 1 nA")[1]


def test_noise_parts_that_miss_the_total_fail(tmp_path):
    noise_record(tmp_path, total_scale=1.05)
    with pytest.raises(MeasureError, match="contributions"):
        post.noise(str(tmp_path))


def test_noise_without_parts_fails(tmp_path):
    noise_record(tmp_path)
    (tmp_path / "noise_0na.raw").unlink()
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path))


def mismatch_record(folder, vref_sh=0.7, sho=0.69, out=1.2, pre_hi=0.95, vref_pre=0.92):
    t = np.arange(0, 80e-6, 10e-9)
    v = np.full_like(t, out)
    for start, electrons in ((5e-6, 25000), (25e-6, 250000)):
        v += shaped(t, start, 1e13 * electrons * ELECTRON)
    level = lambda value: np.full_like(t, value)  # noqa: E731
    write(folder / "mismatch.txt", {"time": t, "v(out)": v, "i(vs)": level(1e-9), "v(xc.sho)": level(sho),
                                    "v(xc.pre_hi)": level(pre_hi), "v(xc.xopen.vref_sh)": level(vref_sh),
                                    "v(xc.xopen.vref_pre)": level(vref_pre), "v(in)": level(1.2),
                                    "v(vdd)": level(1.8)})


def test_mismatch_baseline_terms(tmp_path, capsys):
    mismatch_record(tmp_path)
    post.mismatch(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["gain_mv_fc"] == pytest.approx([10.0], rel=2e-3)
    assert values["baseline_mv"] == pytest.approx([1200.0], abs=0.01)
    assert values["vref_sh_mv"] == pytest.approx([700.0])
    assert values["sho_vref_mv"] == pytest.approx([-10.0])
    assert values["out_sho_mv"] == pytest.approx([510.0])
    assert values["pair_offset_mv"] == pytest.approx([30.0])


def test_mismatch_without_a_term_fails(tmp_path):
    mismatch_record(tmp_path)
    text = (tmp_path / "mismatch.txt").read_text().replace("v(xc.sho)", "v(xc.shx)")
    (tmp_path / "mismatch.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.mismatch(str(tmp_path))


STABILITY_COLUMNS = ("t_pre", "t_sh", "t_lk", "t_tune", "t_bg", "t_reg")


def write_stability_op(path, **changes):
    # one operating point of the six channels, each running unless changed
    values = {"v(vdd)": 1.8}
    for _, nodes in post.STABILITY_CHANNELS:
        values.update({column: RUNNING[level] for level, column in nodes.items()})
    values.update({f"v({name})": value for name, value in changes.items()})
    with open(path, "w") as handle:
        # ngspice names the first column after the first vector, without v()
        handle.write("vdd " + " ".join(values) + "\n")
        handle.write(" ".join(f"{value:.9e}" for value in [1.8] + list(values.values())) + "\n")


# krum_fb's gate divider in the stability bench: CA W14 L14 at 2 fF/um2 (0.392 pF)
# and R 7.14 GOhm give a zero at 2.8 ms; the pole at 18.2 ms
DIVIDER_NETLIST = """.subckt krum_fb in pre_hi vref_pre ik clamp lp lpg pz vdd vss
XCA pre_hi pg sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCB pg vss sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1 m=1
.ends
"""


def write_divider(folder, tau_zero=2.8e-3, tau_pole=18.2e-3, dc=1.0):
    frequency = np.logspace(-1, 9, 201)
    s = 2j * np.pi * frequency
    ratio = dc * (1 + s * tau_zero) / (1 + s * tau_pole)
    with open(folder / "stability_div.txt", "w") as handle:
        handle.write("frequency div_pg div_pg\n")
        for f, value in zip(frequency, ratio):
            handle.write(f"{f:.12e} {value.real:.12e} {value.imag:.12e}\n")
    (folder / "stability_params.txt").write_text("mim_area = 2e-15\nmim_edge = 0\n")
    (folder / "cells.spice").write_text(DIVIDER_NETLIST)


def write_stability(path, frequency, loops):
    write_stability_op(path.parent / "stability_op.txt")
    write_divider(path.parent)
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{n} {n}" for n in STABILITY_COLUMNS) + "\n")
        for index, f in enumerate(frequency):
            parts = [f"{f:.12e}"]
            for name in STABILITY_COLUMNS:
                parts += [f"{loops[name][index].real:.12e}", f"{loops[name][index].imag:.12e}"]
            handle.write(" ".join(parts) + "\n")


def two_poles(frequency, gain, pole_1, pole_2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))


def margin_of_two_poles(gain, pole_1, pole_2):
    # crossover where (f/p1) sqrt(1 + (f/p2)^2) = gain, for p1 << crossover
    crossing = pole_2 * np.sqrt((np.sqrt(1 + 4 * (gain * pole_1 / pole_2) ** 2) - 1) / 2)
    return 180 - np.degrees(np.arctan(crossing / pole_1) + np.arctan(crossing / pole_2))


def test_stability_of_two_poles(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    # 100 / ((1 + s/w1)(1 + s/w2)) with w2 at the crossover: margin about 45 deg
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    loops["t_lk"] = 0.3 / (1 + 2j * np.pi * frequency / (2 * np.pi * 1e3))
    write_stability(tmp_path / "stability.txt", frequency, loops)
    post.stability(str(tmp_path))
    values = figures(capsys.readouterr().out)
    # |T| = 1 where (f/1e3) * sqrt(1 + (f/1e5)^2) = 100: f = 78.6 kHz
    crossing = 78.6e3
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e5))
    assert values["pm_preamp_deg"] == pytest.approx([expected], abs=0.5)
    assert values["pm_leak_deg"] == [180.0]


def test_stability_prints_each_tune_loop_in_order(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 401)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    # tune loop well damped, bandgap loop under 45 deg, regulator in between
    loops["t_tune"] = two_poles(frequency, 100, 1e2, 1e6)
    loops["t_bg"] = two_poles(frequency, 1000, 1e2, 2e4)
    loops["t_reg"] = two_poles(frequency, 100, 1e3, 1e6)
    write_stability(tmp_path / "stability.txt", frequency, loops)
    post.stability(str(tmp_path))
    output = capsys.readouterr().out
    values = figures(output)
    expected = [margin_of_two_poles(100, 1e2, 1e6), margin_of_two_poles(1000, 1e2, 2e4),
                margin_of_two_poles(100, 1e3, 1e6)]
    assert values["pm_tune_deg"] == pytest.approx(expected, abs=0.5)
    assert expected[1] < 45 < expected[0]
    assert "bandgap" in [line for line in output.splitlines() if line.startswith("pm_tune_deg")][1]


def test_stability_reversed_tune_loop_withholds_every_tune_figure(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    # a tune loop opened the wrong way round reads -T/(1+2T): negative at low frequency
    forward = two_poles(frequency, 100, 1e2, 1e6)
    loops["t_tune"] = -forward / (1 + 2 * forward)
    write_stability(tmp_path / "stability.txt", frequency, loops)
    post.stability(str(tmp_path))
    output = capsys.readouterr().out
    # the two loops inside ref_tune are shown but withheld, so the row fails as not measured
    assert "pm_tune_deg" not in figures(output)
    assert "pm_tune_deg undecided (tune loop" in output
    assert output.count("pm_tune_deg withheld") == 2
    assert len(figures(output)["pm_preamp_deg"]) == 1


def test_stability_refuses_a_dead_loop(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    # a loop around a failed operating point reads a tiny gain and would pass as 180 deg
    loops["t_pre"] = 1e-6 / (1 + 2j * np.pi * frequency / 1e3)
    loops["t_lk"] = 0.5 / (1 + 2j * np.pi * frequency / 1e3)
    write_stability(tmp_path / "stability.txt", frequency, loops)
    post.stability(str(tmp_path))
    output = capsys.readouterr().out
    values = figures(output)
    assert "pm_preamp_deg" not in values
    assert "pm_preamp_deg undecided" in output
    assert values["pm_leak_deg"] == [180.0]


def test_stability_without_tune_columns_fails(tmp_path):
    frequency = np.logspace(-1, 9, 201)
    loop = two_poles(frequency, 100, 1e3, 1e5)
    with open(tmp_path / "stability.txt", "w") as handle:
        handle.write("frequency t_pre t_pre t_sh t_sh t_lk t_lk\n")
        for index, f in enumerate(frequency):
            handle.write(f"{f:.12e}" + f" {loop[index].real:.12e} {loop[index].imag:.12e}" * 3 + "\n")
    with pytest.raises(MeasureError, match="t_tune"):
        post.stability(str(tmp_path))


def startup_record(t, late_node=None, late=None, late_tune=0.0):
    reference = 1.2 + shaped(t, 9e-3, 0.04)
    tune = np.full_like(t, 1.3)
    tune_tail = np.where(t > 10e-6, late_tune * np.exp(-(t - 10e-6) / 1e-3), 0.0)
    columns = {"time": t, "v(outr)": reference, "v(oute)": reference, "v(outs)": reference,
               "i(vse)": np.full_like(t, 1e-9), "v(xcr.vtune)": tune, "v(xce.vtune)": tune,
               "v(xcs.vtune)": tune - tune_tail}
    for level, node in enumerate(post.BIAS_NODES):
        for channel in "res":
            columns[f"v(xc{channel}.xopen.{node})"] = np.full_like(t, 0.5 + 0.05 * level)
    columns.update(clamp_columns(t))
    if late_node is not None:
        columns[late_node] = columns[late_node] + late
    return columns


def clamp_columns(t, release=5e-3, approach=0.3e-3, step=0.5e-3, tail=1.7e-3, settled=0.95):
    # en rising at 10 us; the clamp falls `release` after it. pre_hi falls from 1.8 V to `settled`
    # with `approach`; at the release pg steps by `step` over pre_hi and pre_hi by -step, both
    # decaying with `tail`. The running channel rests at `settled` with pg on pre_hi.
    columns = {"v(vdds)": np.where(t < 10e-6, 0.0, 1.8), "v(xcr.xopen.clamp)": np.zeros_like(t),
               "v(xcr.xopen.xfb.pg)": np.full_like(t, settled), "v(xcr.pre_hi)": np.full_like(t, settled)}
    at = 10e-6 + release
    pre_hi = settled + (1.8 - settled) * np.exp(-np.clip(t - 10e-6, 0, None) / approach)
    decay = np.where(t >= at, np.exp(-np.clip(t - at, 0, None) / tail), 0.0)
    for channel in "es":
        columns[f"v(xc{channel}.xopen.clamp)"] = np.where((t >= 10e-6) & (t < at), 1.8, 0.0)
        columns[f"v(xc{channel}.pre_hi)"] = pre_hi - step * decay
        columns[f"v(xc{channel}.xopen.xfb.pg)"] = pre_hi
    return columns


def write_startup(folder, columns):
    write(folder / "startup.txt", columns)
    (folder / "startup_params.txt").write_text("t_en = 1E-05\nt_charge = 9E-03\n")


def test_startup_settle_against_reference(tmp_path, capsys):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    tail = np.where(t > 10e-6, 0.3 * np.exp(-(t - 10e-6) / 0.5e-3), 0.0)
    columns = startup_record(t, "v(xcs.xopen.vref_pre)", -tail, late_tune=-0.8)
    columns["v(oute)"] = columns["v(outr)"] + tail
    write_startup(tmp_path, columns)
    post.startup(str(tmp_path))
    values = figures(capsys.readouterr().out)
    # 0.3 exp(-t/0.5 ms) falls under 8 mV at 0.5 ms * ln(37.5)
    assert values["settle_ms"][0] == pytest.approx(0.5 * np.log(0.3 / 0.008), abs=0.01)
    assert values["settle_ms"][1] < 0.02
    # the same tail below the running vref_pre, supply-ramp channel only: under 2 mV at 0.5 ms * ln(150)
    assert values["settle_vref_pre_ms"] == pytest.approx([0.0, 0.5 * np.log(0.3 / 0.002)], abs=0.01)
    assert values["settle_pbf_ms"] == [0.0, 0.0]
    # vtune 0.8 V away decays with 1 ms: under 5 mV after 1 ms * ln(160), in the supply-ramp channel only
    assert values["tune_settle_ms"][0] < 0.02
    assert values["tune_settle_ms"][1] == pytest.approx(np.log(0.8 / 0.005), abs=0.01)


def test_startup_that_never_settles_fails(tmp_path):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    columns = startup_record(t)
    columns["v(oute)"] = columns["v(outr)"] + 0.3
    write_startup(tmp_path, columns)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_with_a_bias_node_off_fails(tmp_path, capsys):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    write_startup(tmp_path, startup_record(t, "v(xce.xopen.nsink)", 0.05))
    with pytest.raises(MeasureError, match="nsink"):
        post.startup(str(tmp_path))
    # every other figure is still printed
    values = figures(capsys.readouterr().out)
    assert len(values["settle_ms"]) == 2 and len(values["settle_pb_ms"]) == 2
    assert len(values["settle_nsink_ms"]) == 1


def test_startup_without_bias_nodes_fails(tmp_path):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    columns = startup_record(t)
    del columns["v(xcr.xopen.pb)"]
    write_startup(tmp_path, columns)
    with pytest.raises(MeasureError, match="pb"):
        post.startup(str(tmp_path))


def test_startup_with_a_stuck_tune_loop_fails(tmp_path):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    record = startup_record(t)
    record["v(xce.vtune)"] = np.zeros_like(t)
    write_startup(tmp_path, record)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_without_vtune_fails(tmp_path):
    record = startup_record(np.arange(0, 9.03e-3, 0.5e-6))
    del record["v(xcs.vtune)"]
    write_startup(tmp_path, record)
    with pytest.raises(MeasureError, match="xcs.vtune"):
        post.startup(str(tmp_path))


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
def test_startup_clamp_release_known_answer(tmp_path, capsys, step):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    record = startup_record(t)
    record.update(clamp_columns(t, step=step))
    write_startup(tmp_path, record)
    post.startup(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["release_ms"] == pytest.approx([5.0, 5.0], abs=1e-3)
    # pg - pre_hi 5 us after the release: step exp(-5 us / 1.7 ms)
    assert values["pg_step_mv"] == pytest.approx([step * 1e3 * np.exp(-5e-6 / 1.7e-3)] * 2, rel=1e-3)
    assert values["pg_offset_max_mv"] == pytest.approx([step * 1e3] * 2, rel=1e-3)
    assert values["prehi_dip_mv"] == pytest.approx([-step * 1e3] * 2, rel=1e-3)
    # settled pre_hi at the end of the run still holds the tail: step exp(-(9 ms - 5.01 ms - 25 us) / 1.7 ms)
    assert values["prehi_release_mv"] == pytest.approx([step * 1e3 * np.exp(-3.965e-3 / 1.7e-3)] * 2, rel=2e-2)
    # 0.85 V approaching with 0.3 ms is within 0.2 mV after 0.3 ms * ln(4250), 2.5 ms before the release
    assert values["prehi_margin_ms"] == pytest.approx([5.0 - 0.3 * np.log(0.85 / 0.2e-3)] * 2, abs=2e-3)


def test_startup_release_before_pre_hi_settles_reads_a_short_margin(tmp_path, capsys):
    # pre_hi approaching with 2 ms is 7 mV off at the 5 ms release
    t = np.arange(0, 9.03e-3, 0.5e-6)
    record = startup_record(t)
    record.update(clamp_columns(t, approach=2e-3))
    write_startup(tmp_path, record)
    post.startup(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["prehi_margin_ms"][0] < 0.01
    # against pre_hi at the end of the run (8.95 to 9 ms), itself 9.6 mV short of rest and 0.05 mV
    # under it from the release's tail
    end = 8.975e-3 - 10e-6
    expected = 850 * (np.exp(-5 / 2) - np.exp(-end / 2e-3)) + 0.5 * np.exp(-(8.975e-3 - 5.01e-3) / 1.7e-3)
    assert values["prehi_release_mv"][0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("release", [9.5e-3, -1.0])
def test_startup_clamp_that_never_releases_or_never_rises_fails(tmp_path, release):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    record = startup_record(t)
    record.update(clamp_columns(t, release=release))
    write_startup(tmp_path, record)
    with pytest.raises(MeasureError, match="clamp"):
        post.startup(str(tmp_path))


def test_startup_without_clamp_columns_or_times_fails(tmp_path):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    record = startup_record(t)
    del record["v(xce.xopen.clamp)"]
    write_startup(tmp_path, record)
    with pytest.raises(MeasureError, match="clamp"):
        post.startup(str(tmp_path))
    write_startup(tmp_path, startup_record(t))
    (tmp_path / "startup_params.txt").write_text("t_en = 1E-05\n")
    with pytest.raises(MeasureError, match="t_charge"):
        post.startup(str(tmp_path))


def test_unknown_bench_is_refused():
    assert post.main(["post", "nosuch"]) == 2


def test_stability_undecided_loop_prints_no_figure(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    s = 2j * np.pi * frequency
    good = 100 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)))
    rising = 1e6 / (1 - s / (2 * np.pi * 10)) ** 3 / (1 + s / (2 * np.pi * 1e6))
    loops = {name: good for name in STABILITY_COLUMNS}
    loops["t_pre"] = rising
    write_stability(tmp_path / "stability.txt", frequency, loops)
    post.stability(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert "pm_preamp_deg" not in values
    assert len(values["pm_shaper_deg"]) == 1 and len(values["pm_leak_deg"]) == 1
    assert len(values["pm_tune_deg"]) == 3


CF_LINE = "X9 in cf sky130_fd_pr__cap_mim_m3_1 l=12.5 w=12"
# 2 fF/um2 on (12 + 0.3) x (12.5 + 0.3) um: 250,000 e give 130.3 mV
CF = 2e-15 * 12.15 * 12.65
Q_CF = 250000 * ELECTRON / CF


def linear_record(folder, step=Q_CF, scale=0.14, rest=1.0, vref_pre=0.95, ramp_start=None, ramp=0.3):
    # pre_hi rests at `rest` and steps by `step` at 5 us; the held pair is a tanh centred 40 mV
    # below rest, ramped from `ramp_start` (the rest by default) up by `ramp`, with a capacitive
    # kick at the ramp's start that dies within a few us
    (folder / "linear_params.txt").write_text(
        "t_charge = 5E-06\nmim_area = 2E-15\nmim_edge = 1.5E-07\nramp = 0.3\n")
    (folder / "cells.spice").write_text(
        ".subckt krum_fb in pre_hi vref_pre ik lp lpg pz vdd vss\nX0 a b c d sky130_fd_pr__cap_mim_m3_1 l=40 w=40\n"
        ".ends\n.subckt csa_preamp in pre pre_hi cf vdd vss nb nsink pb pbgate ncas pcas\n" + CF_LINE + "\n.ends\n")
    t = np.arange(0, 12e-6, 5e-9)
    pre_hi = rest + np.where(t > 5e-6, step * np.exp(-np.clip(t - 5.02e-6, 0, None) / 55e-6), 0.0)
    columns = {"time": t, "v(xc1.pre_hi)": pre_hi, "v(xc1.xopen.vref_pre)": np.full_like(t, vref_pre)}
    write(folder / "linear_step.txt", add_running(columns, post.LINEAR_CHANNEL))
    sweep = np.arange(20e-6, 420e-6, 0.1e-6)
    gate = (rest if ramp_start is None else ramp_start) + (sweep - 20e-6) / 400e-6 * ramp
    current = -1e-9 * np.tanh((gate - rest + 0.04) / scale) - 5e-12 * np.exp(-(sweep - 20e-6) / 1e-6)
    write(folder / "linear.txt", {"time": sweep, "v(gate2)": gate, "i(vhold)": current})


def test_linear_of_a_tanh_pair(tmp_path, capsys):
    linear_record(tmp_path)
    post.linear(str(tmp_path))
    values = figures(capsys.readouterr().out)
    expected = (np.cosh(0.04 / 0.14) / np.cosh((0.04 + Q_CF) / 0.14)) ** 2
    assert values["cf_pf"] == pytest.approx([CF * 1e12], rel=1e-9)
    assert values["excursion_mv"] == pytest.approx([Q_CF * 1e3], rel=1e-5)
    assert values["excursion_pct"] == pytest.approx([100.0], rel=1e-5)
    assert values["ramp_start_mv"] == pytest.approx([0.0], abs=1e-9)
    assert values["gm_rest_ns"] == pytest.approx([1 / 0.14 / np.cosh(0.04 / 0.14) ** 2], rel=2e-3)
    assert values["gm_ratio_pct"] == pytest.approx([100 * expected], rel=2e-3)
    assert 20 < values["gm_ratio_pct"][0] < 50
    assert values["gm_span_min_pct"] == pytest.approx([100 * expected], rel=2e-3)
    assert values["gm_span_max_pct"] == pytest.approx([100.0], rel=1e-3)
    assert values["op_pair_mv"] == pytest.approx([50.0])


def test_linear_of_the_latched_channel_fails(tmp_path, capsys):
    # the case of the release review: pre_hi at the rail, a step of 0.003 mV, and a sweep
    # that read 100%
    linear_record(tmp_path, step=0.003e-3, rest=1.80, vref_pre=0.885, scale=10.0)
    with pytest.raises(MeasureError, match="not the running channel"):
        post.linear(str(tmp_path))
    assert "gm_ratio_pct" not in figures(capsys.readouterr().out)


@pytest.mark.parametrize("step", [0.003e-3, 0.6 * Q_CF, 1.4 * Q_CF])
def test_linear_with_a_step_far_from_q_over_cf_fails(tmp_path, capsys, step):
    # a running operating point whose pre_hi barely moves, or moves 0.6 or 1.4 Q/Cf
    linear_record(tmp_path, step=step)
    with pytest.raises(MeasureError, match="Q/Cf"):
        post.linear(str(tmp_path))
    assert "gm_ratio_pct" not in figures(capsys.readouterr().out)


def test_linear_step_inside_the_window_passes(tmp_path, capsys):
    linear_record(tmp_path, step=0.75 * Q_CF)
    post.linear(str(tmp_path))
    assert figures(capsys.readouterr().out)["excursion_pct"] == pytest.approx([75.0], rel=1e-6)


def test_linear_ramp_from_below_rest_fails(tmp_path, capsys):
    # the ramp of the earlier deck started 50 mV below rest
    linear_record(tmp_path, ramp_start=0.95, ramp=0.4)
    with pytest.raises(MeasureError, match="ramp starts"):
        post.linear(str(tmp_path))
    assert "gm_ratio_pct" not in figures(capsys.readouterr().out)


def test_linear_ramp_short_of_the_step_fails(tmp_path):
    linear_record(tmp_path, ramp=0.14)
    with pytest.raises(MeasureError, match="ramp rises"):
        post.linear(str(tmp_path))


def test_linear_without_the_netlist_or_parameters_fails(tmp_path):
    linear_record(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt csa_preamp in cf\n" + CF_LINE.replace("in cf", "in pre") + "\n.ends\n")
    with pytest.raises(MeasureError, match="MIM"):
        post.linear(str(tmp_path))
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        post.linear(str(tmp_path))
    linear_record(tmp_path)
    (tmp_path / "linear_params.txt").write_text("t_charge = 5E-06\nmim_area = 2E-15\n")
    with pytest.raises(MeasureError, match="mim_edge"):
        post.linear(str(tmp_path))


def test_linear_without_the_sweep_fails(tmp_path):
    linear_record(tmp_path)
    (tmp_path / "linear.txt").unlink()
    with pytest.raises(MeasureError):
        post.linear(str(tmp_path))


def event_record(folder, stem="overload", gains=(0.5, 0.99, 1.005), probes=(130e-6, 330e-6, 530e-6), tail=0.5,
                 tau=50e-6, end=600e-6, extra=None, leak=None, t_gain=330e-6):
    # a 25,000 e reference at 5 us, an event at 30 us leaving a tail of `tail` FS that decays with
    # tau, and 25,000 e probes at `probes` with gains `gains` of the running 10 mV/fC
    t = np.arange(0, end, 50e-9)
    height = 1e13 * 25000 * ELECTRON
    full_scale = height * 10
    v = 1.2 + shaped(t, 5e-6, height)
    v -= np.where(t > 30e-6, tail * full_scale * np.exp(-np.clip(t - 30e-6, 0, None) / tau), 0.0)
    for probe, gain in zip(probes, gains):
        v += shaped(t, probe, gain * height)
    columns = {"time": t, "v(out)": v, "i(vs)": np.full_like(t, 1e-9) if leak is None else leak(t)}
    columns.update(extra(t, v) if extra else {})
    columns.setdefault("v(xc.xopen.clamp)", np.zeros_like(t))
    columns.setdefault("v(xc.xopen.xfb.pg)", columns.get("v(xc.pre_hi)", np.full_like(t, RUNNING["pre_hi"])))
    write(folder / f"{stem}.txt", add_running(columns, post.EVENT_CHANNEL))
    lines = ["t_ref = 5E-06", "t_event = 3E-05"] + [f"t_probe{k} = {p:g}" for k, p in enumerate(probes, 1)]
    lines += [f"t_gain = {t_gain:g}"] if t_gain is not None else []
    (folder / f"{stem}_params.txt").write_text("\n".join(lines) + "\n")
    return tau * np.log(tail / 0.02)


def test_overload_known_answer(tmp_path, capsys):
    back = event_record(tmp_path)
    post.overload(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["gain_ref_mv_fc"] == pytest.approx([10.0], rel=2e-3)
    assert values["fs_mv"] == pytest.approx([1e16 * 250000 * ELECTRON], rel=2e-3)
    # 0.5 FS decaying with 50 us is within 2% FS after 50 us * ln(25)
    assert values["back_us"] == pytest.approx([back * 1e6], abs=0.5)
    assert values["low_pct"] == pytest.approx([-50.0], abs=0.1)
    # the first probe sits on the falling tail, whose slope it reads as well
    assert 40 < values["probe_gain_pct"][0] < 55
    assert values["probe_gain_pct"][1:] == pytest.approx([99.0, 100.5], abs=0.1)
    # the probe before the return is printed, not judged
    assert values["gain_back_pct"] == pytest.approx([1.0], abs=0.1)


@pytest.mark.parametrize("gains, worst", [((0.5, 0.99, 1.005), 1.0), ((0.5, 1.005, 0.99), 1.0),
                                          ((0.5, 1.02, 0.995), 2.0), ((0.5, 0.995, 1.02), 2.0)])
def test_event_takes_the_worst_probe_in_either_order(tmp_path, capsys, gains, worst):
    event_record(tmp_path, gains=gains)
    post.overload(str(tmp_path))
    assert figures(capsys.readouterr().out)["gain_back_pct"] == pytest.approx([worst], abs=0.1)


def test_event_probes_are_left_out_of_the_return(tmp_path, capsys):
    # a probe of 10% FS after the return would otherwise read as the last departure
    back = event_record(tmp_path, gains=(1.0, 1.0, 1.0), probes=(200e-6, 300e-6, 400e-6))
    post.overload(str(tmp_path))
    assert figures(capsys.readouterr().out)["back_us"] == pytest.approx([back * 1e6], abs=0.5)


def test_event_not_back_by_the_end_fails(tmp_path, capsys):
    event_record(tmp_path, tau=200e-6)
    with pytest.raises(MeasureError, match="not back"):
        post.overload(str(tmp_path))
    assert "back_us" not in figures(capsys.readouterr().out)


def test_event_back_too_near_the_end_fails(tmp_path):
    # back at 30 + 161 us, the record ends 20 us later
    event_record(tmp_path, end=211e-6, probes=(100e-6, 120e-6, 140e-6))
    with pytest.raises(MeasureError, match="show the return"):
        post.overload(str(tmp_path))


def test_event_without_a_probe_after_the_return_fails(tmp_path):
    event_record(tmp_path, probes=(100e-6, 130e-6, 160e-6))
    with pytest.raises(MeasureError, match="no probe after the return"):
        post.overload(str(tmp_path))


def test_event_on_a_latched_channel_fails(tmp_path, capsys):
    event_record(tmp_path, extra=lambda t, v: {"v(xc.pre_hi)": np.full_like(t, 1.8),
                                               "v(xc.xopen.vref_pre)": np.full_like(t, 0.885)})
    with pytest.raises(MeasureError, match="not the running channel"):
        post.overload(str(tmp_path))
    assert "back_us" not in figures(capsys.readouterr().out)


def test_event_without_its_times_fails(tmp_path):
    event_record(tmp_path)
    (tmp_path / "overload_params.txt").write_text("t_ref = 5E-06\nt_event = 3E-05\n")
    with pytest.raises(MeasureError, match="t_probe1"):
        post.overload(str(tmp_path))
    (tmp_path / "overload_params.txt").write_text("t_ref = 5E-06\nt_event = garbled\nt_probe1 = 1E-04\n")
    with pytest.raises(MeasureError, match="t_event"):
        post.overload(str(tmp_path))


def enable_columns(t, v, low=True, release=400e-6, pg_step=0.5e-3, out_step=-1e-3):
    # en low from 30 to 32 us; `in` rises to 1.63 V meanwhile; the clamp rises with en low and
    # falls at `release`, where pg steps by pg_step over pre_hi and out by out_step (written into v)
    glitch = (t >= 30e-6) & (t <= 32e-6)
    after = t >= release
    v += np.where(after, out_step, 0.0)
    clamp = np.where((t >= 30e-6) & (t < release), 1.8, 0.0)
    pg = RUNNING["pre_hi"] + np.where(after, pg_step, 0.0)
    return {"v(en)": np.where(glitch & low, 0.0, 1.8), "v(in)": np.where(glitch, 1.63, 1.2),
            "v(xc.xopen.clamp)": clamp, "v(xc.xopen.xfb.pg)": pg}


def test_enable_prints_in_while_en_is_low(tmp_path, capsys):
    back = event_record(tmp_path, "enable", extra=enable_columns)
    with open(tmp_path / "enable_params.txt", "a") as handle:
        handle.write("t_event_end = 3.2E-05\n")
    post.enable(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["in_low_max_v"] == pytest.approx([1.63])
    assert values["op_in_v"] == pytest.approx([1.2])
    assert values["back_us"] == pytest.approx([back * 1e6], abs=0.5)
    # the clamp falls at 400 us, 368 us after en rises; out drops 1 mV there and pg rises 0.5 mV
    assert values["release_ms"] == pytest.approx([0.368], abs=1e-4)
    # the event's tail (0.5 FS with 50 us) still moves out by 0.03 mV after the release
    assert values["release_out_mv"] == pytest.approx([-1.0], abs=0.05)
    assert values["release_pg_mv"] == pytest.approx([0.5], abs=1e-6)
    # probe 2 (330 us) with the divider shorted reads 99%, probe 3 (530 us) after the release 100.5%
    assert values["gain_shorted_pct"] == pytest.approx([1.0], abs=0.1)
    assert values["gain_released_pct"] == pytest.approx([0.5], abs=0.1)


@pytest.mark.parametrize("gains, shorted, released", [((0.5, 0.99, 1.005), 1.0, 0.5),
                                                      ((0.5, 1.005, 0.99), 0.5, 1.0)])
def test_enable_sorts_probes_by_the_release_in_either_order(tmp_path, capsys, gains, shorted, released):
    event_record(tmp_path, "enable", gains=gains, extra=enable_columns)
    with open(tmp_path / "enable_params.txt", "a") as handle:
        handle.write("t_event_end = 3.2E-05\n")
    post.enable(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["gain_shorted_pct"] == pytest.approx([shorted], abs=0.1)
    assert values["gain_released_pct"] == pytest.approx([released], abs=0.1)
    assert values["gain_back_pct"] == pytest.approx([1.0], abs=0.1)


@pytest.mark.parametrize("release", [250e-6, 560e-6])
def test_enable_without_a_probe_on_each_side_of_the_release_fails(tmp_path, release):
    # released before the 330 us probe (none shorted once back), or after the last probe at 530 us
    event_record(tmp_path, "enable", extra=lambda t, v: enable_columns(t, v, release=release))
    with open(tmp_path / "enable_params.txt", "a") as handle:
        handle.write("t_event_end = 3.2E-05\n")
    with pytest.raises(MeasureError, match="each must have at least one|shown"):
        post.enable(str(tmp_path))


def test_enable_whose_glitch_leaves_the_clamp_low_fails(tmp_path):
    def columns(t, v):
        record = enable_columns(t, v)
        record["v(xc.xopen.clamp)"] = np.zeros_like(t)
        return record
    event_record(tmp_path, "enable", extra=columns)
    with open(tmp_path / "enable_params.txt", "a") as handle:
        handle.write("t_event_end = 3.2E-05\n")
    with pytest.raises(MeasureError, match="re-arm"):
        post.enable(str(tmp_path))


def test_event_with_the_clamp_on_or_the_divider_off_rest_fails(tmp_path):
    # the clamp high through the record, as after a transient operating point that set it
    event_record(tmp_path, extra=lambda t, v: {"v(xc.xopen.clamp)": np.full_like(t, 1.8)})
    with pytest.raises(MeasureError, match="clamp"):
        post.overload(str(tmp_path))
    # pg 385 mV under pre_hi, the 5 ms transient operating point of the first run
    event_record(tmp_path, extra=lambda t, v: {"v(xc.xopen.xfb.pg)": np.full_like(t, RUNNING["pre_hi"] - 0.385)})
    with pytest.raises(MeasureError, match="divider"):
        post.overload(str(tmp_path))
    # the clamp rising after the overload
    event_record(tmp_path, extra=lambda t, v: {"v(xc.xopen.clamp)": np.where(t > 100e-6, 1.8, 0.0)})
    with pytest.raises(MeasureError, match="after the overload"):
        post.overload(str(tmp_path))


def test_enable_with_en_never_low_fails(tmp_path):
    event_record(tmp_path, "enable", extra=lambda t, v: enable_columns(t, v, low=False))
    with open(tmp_path / "enable_params.txt", "a") as handle:
        handle.write("t_event_end = 3.2E-05\n")
    with pytest.raises(MeasureError, match="not low"):
        post.enable(str(tmp_path))


def leak_step(size):
    return lambda t: 1e-9 + np.where(t > 30e-6, size, 0.0)


def test_leakstep_known_answer(tmp_path, capsys):
    # a 2 mV dip that stays: inside the 2% FS band, so back at once
    event_record(tmp_path, "leakstep", tail=0.005, tau=1.0, leak=leak_step(0.1e-9))
    with open(tmp_path / "leakstep_params.txt", "a") as handle:
        handle.write("step = 1E-10\n")
    post.leakstep(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["step_na"] == pytest.approx([0.1], rel=1e-6)
    assert values["back_us"] == [0.0]
    # the probes' own tails past their windows add about 0.01%
    assert values["departure_pct"] == pytest.approx([0.5], abs=0.02)
    assert values["shift_mv"] == pytest.approx([-0.005 * 1e16 * 250000 * ELECTRON], rel=1e-3)


def test_leakstep_of_the_wrong_size_fails(tmp_path):
    event_record(tmp_path, "leakstep", tail=0.005, tau=1.0, leak=leak_step(0.05e-9))
    with open(tmp_path / "leakstep_params.txt", "a") as handle:
        handle.write("step = 1E-10\n")
    with pytest.raises(MeasureError, match="steps by"):
        post.leakstep(str(tmp_path))


def test_pulses_on_a_latched_channel_fails(tmp_path, capsys):
    # the 1 nA channel with pre_hi at the rail, the 0 nA channel running
    columns = pulse_record([10.0, 10.0])
    columns["v(xc1.pre_hi)"] = np.full_like(columns["time"], 1.8)
    columns["v(xc1.xopen.vref_pre)"] = np.full_like(columns["time"], 0.885)
    write(tmp_path / "pulses.txt", columns)
    post.pulses(str(tmp_path))
    captured = capsys.readouterr()
    values = figures(captured.out)
    # no events counted, so the function rows fail; no other figure is printed
    assert values["events_ok"] == [0] and "1 nA: pre_hi" in captured.out
    assert "gain_mv_fc" not in values and "tpeak_us" not in values and len(values["op_pair_mv"]) == 2


def test_pulses_tune_output_margin(tmp_path, capsys):
    write(tmp_path / "pulses.txt", pulse_record([10.0, 10.0]))
    post.pulses(str(tmp_path))
    values = figures(capsys.readouterr().out)
    # vdd 1.8 V, vtune 1.35 V, V_dsat 0.12 V
    assert values["vsd_tune_out_v"] == pytest.approx([0.45])
    assert values["tune_out_margin_v"] == pytest.approx([0.33])


def test_power_on_a_drifting_channel_fails(tmp_path, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    columns = power_record(t)
    columns["v(sho2)"] = 0.69 + 1e-3 * t / t[-1]
    write(tmp_path / "power.txt", columns)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="split copy: sho moves"):
        post.power(str(tmp_path))


def test_stability_on_a_latched_operating_point_fails(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    write_stability(tmp_path / "stability.txt", frequency, loops)
    write_stability_op(tmp_path / "stability_op.txt", prehi3=1.8)
    with pytest.raises(MeasureError, match="channel 3: pre_hi"):
        post.stability(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert "pm_preamp_deg" not in values and len(values["op_pair_mv"]) == 6


def test_stability_without_its_operating_point_fails(tmp_path):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    write_stability(tmp_path / "stability.txt", frequency, loops)
    (tmp_path / "stability_op.txt").unlink()
    with pytest.raises(MeasureError):
        post.stability(str(tmp_path))


def test_stability_reads_the_gate_divider(tmp_path, capsys):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    write_stability(tmp_path / "stability.txt", frequency, loops)
    write_divider(tmp_path, dc=0.99)
    post.stability(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["div_ratio"] == pytest.approx([2.8 / 18.2], rel=1e-4)
    assert values["div_tau_ms"] == pytest.approx([18.2], rel=1e-4)
    assert values["div_r_gohm"] == pytest.approx([2.8e-3 / 0.392e-12 * 1e-9], rel=1e-4)
    assert values["div_dc_ratio"] == pytest.approx([0.99], abs=1e-6)


def test_stability_with_pole_and_zero_of_the_divider_swapped_fails(tmp_path):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    write_stability(tmp_path / "stability.txt", frequency, loops)
    write_divider(tmp_path, tau_zero=18.2e-3, tau_pole=2.8e-3)
    with pytest.raises(MeasureError):
        post.stability(str(tmp_path))


def test_stability_without_the_divider_record_fails(tmp_path):
    frequency = np.logspace(-1, 9, 201)
    loops = {name: two_poles(frequency, 100, 1e3, 1e5) for name in STABILITY_COLUMNS}
    write_stability(tmp_path / "stability.txt", frequency, loops)
    (tmp_path / "stability_div.txt").unlink()
    with pytest.raises(MeasureError):
        post.stability(str(tmp_path))


@pytest.mark.parametrize("gains, back, late", [((0.1, 0.6, 0.995, 1.002, 0.999), 300, 0.2),
                                               ((0.1, 0.6, 1.002, 0.995, 0.999), 300, 0.5),
                                               ((0.1, 0.6, 0.97, 1.002, 1.008), 400, 0.8),
                                               ((0.1, 0.6, 0.97, 1.008, 1.002), 400, 0.8)])
def test_overload_gain_return_and_late_gain(tmp_path, capsys, gains, back, late):
    # probes 100 us apart from 130 us; the gain is back at the first probe from which all are within 1%
    probes = (130e-6, 230e-6, 330e-6, 430e-6, 530e-6)
    event_record(tmp_path, gains=gains, probes=probes, t_gain=430e-6)
    post.overload(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["gain_back_us"] == pytest.approx([back], abs=0.01)
    assert values["gain_late_pct"] == pytest.approx([late], abs=0.1)


def test_overload_gain_not_back_at_the_last_probe_is_undecided(tmp_path, capsys):
    event_record(tmp_path, gains=(0.1, 0.995, 0.95), probes=(130e-6, 330e-6, 530e-6))
    post.overload(str(tmp_path))
    out = capsys.readouterr().out
    assert "gain_back_us undecided" in out and "gain_back_us" not in figures(out)
    assert figures(out)["gain_late_pct"] == pytest.approx([5.0], abs=0.1)


def test_overload_without_its_gain_time_fails(tmp_path):
    event_record(tmp_path, t_gain=None)
    with pytest.raises(MeasureError, match="t_gain"):
        post.overload(str(tmp_path))
    event_record(tmp_path, t_gain=560e-6)
    with pytest.raises(MeasureError, match="no probe from t_gain"):
        post.overload(str(tmp_path))
