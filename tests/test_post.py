# ------------------------------------------------------------------------------
# test_post.py: tests of the bench figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from dowsefe import MeasureError, post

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


def pulse_record(gains_mv_fc, leak=1e-9, polarity=1):
    t = np.arange(0, 150e-6, 10e-9)
    columns = {"time": t}
    for index, gain in enumerate(gains_mv_fc):
        v = np.full_like(t, 1.2)
        for start, electrons in ((5e-6, 1000), (45e-6, 25000), (85e-6, 250000)):
            v += polarity * shaped(t, start, gain * 1e12 * electrons * ELECTRON)
        columns[f"v(out{index})"] = v
    columns["i(vs1)"] = np.full_like(t, leak)
    return columns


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


def test_inl_of_a_known_bow(tmp_path, capsys):
    t = np.arange(0, 340e-6, 10e-9)
    straight, bowed = np.full_like(t, 1.2), np.full_like(t, 1.2)
    for index, electrons in enumerate(post.INL_CHARGES):
        height = 1e13 * electrons * ELECTRON
        straight += shaped(t, 5e-6 + 40e-6 * index, height)
        # 1% of full scale added to the 25,000 e height only
        extra = 0.01 * 1e13 * 250000 * ELECTRON if electrons == 25000 else 0.0
        bowed += shaped(t, 5e-6 + 40e-6 * index, height + extra)
    write(tmp_path / "inl.txt", {"time": t, "v(out0)": straight, "v(out1)": bowed,
                                 "i(vs1)": np.full_like(t, 1e-9)})
    post.inl(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["inl_pct"][0] < 0.05
    # least-squares line through nine points with one raised by 1% FS
    charges = np.array(post.INL_CHARGES, float)
    heights = charges.copy()
    heights[4] += 0.01 * 250000
    fit = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(heights - np.polyval(fit, charges))) / np.polyval(fit, 250000) * 100
    assert values["inl_pct"][1] == pytest.approx(expected, rel=0.02)
    assert 0.7 < values["inl_pct"][1] < 1.0


def test_leakage_shift_and_gain_change(tmp_path, capsys):
    t = np.arange(0, 40e-6, 10e-9)
    height = 1e13 * 25000 * ELECTRON
    write(tmp_path / "leakage.txt", {
        "time": t,
        "v(out0)": 1.20 + shaped(t, 20e-6, height),
        "v(out1)": 1.185 + shaped(t, 20e-6, 0.98 * height),
        "i(vs1)": np.full_like(t, 1e-9)})
    post.leakage(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["baseline_shift_mv"] == pytest.approx([15.0], rel=1e-3)
    assert values["gain_change_pct"] == pytest.approx([2.0], rel=1e-2)


def test_power_from_supply_current(tmp_path, capsys, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    write(tmp_path / "power.txt", {"time": t, "i(vdd)": np.full_like(t, -78e-6),
                                   "i(ven)": np.full_like(t, 1e-12)})
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.power(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["power_uw"] == pytest.approx([1.8 * 79.0], rel=1e-4)


def test_power_without_supply_voltage_fails(tmp_path, monkeypatch):
    t = np.arange(0, 200e-6, 100e-9)
    write(tmp_path / "power.txt", {"time": t, "i(vdd)": np.full_like(t, -78e-6),
                                   "i(ven)": np.zeros_like(t)})
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        post.power(str(tmp_path))


def test_noise_of_a_white_density(tmp_path, capsys):
    t = np.arange(0, 30e-6, 10e-9)
    height = 1e13 * 25000 * ELECTRON
    write(tmp_path / "noise_tran.txt", {
        "time": t, "v(out0)": 1.2 + shaped(t, 20e-6, height),
        "v(out1)": 1.2 + shaped(t, 20e-6, height / 2), "i(vs1)": np.full_like(t, 1e-9)})
    frequency = np.logspace(1, 8, 141)
    for name, density in (("noise_1na.txt", 100e-9), ("noise_0na.txt", 50e-9)):
        write(tmp_path / name, {"frequency": frequency,
                                "onoise_spectrum": np.full_like(frequency, density)})
    post.noise(str(tmp_path))
    values = figures(capsys.readouterr().out)
    rms = np.sqrt(1e8 - 10)
    assert values["enc_e"] == pytest.approx([100e-9 * rms / (height / 2 / 25000)], rel=1e-3)
    assert values["enc_noleak_e"] == pytest.approx([50e-9 * rms / (height / 25000)], rel=1e-3)


STABILITY_COLUMNS = ("t_pre", "t_sh", "t_lk", "t_tune", "t_bg", "t_reg")


def write_stability(path, frequency, loops):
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


def startup_record(late_out=0.0, late_tune=0.0, tune_end=1.3):
    t = np.arange(0, 9.03e-3, 0.5e-6)
    reference = 1.2 + shaped(t, 9e-3, 0.04)
    after = t > 10e-6
    out_tail = np.where(after, late_out * np.exp(-(t - 10e-6) / 0.5e-3), 0.0)
    tune = np.full_like(t, tune_end)
    tune_tail = np.where(after, late_tune * np.exp(-(t - 10e-6) / 1e-3), 0.0)
    return {"time": t, "v(outr)": reference, "v(oute)": reference + out_tail, "v(outs)": reference,
            "i(vse)": np.full_like(t, 1e-9), "v(xcr.vtune)": tune, "v(xce.vtune)": tune,
            "v(xcs.vtune)": tune - tune_tail}


def test_startup_settle_against_reference(tmp_path, capsys):
    write(tmp_path / "startup.txt", startup_record(late_out=0.3, late_tune=-0.8))
    post.startup(str(tmp_path))
    values = figures(capsys.readouterr().out)
    # 0.3 exp(-t/0.5 ms) falls under 8 mV at 0.5 ms * ln(37.5)
    assert values["settle_ms"][0] == pytest.approx(0.5 * np.log(0.3 / 0.008), abs=0.01)
    assert values["settle_ms"][1] < 0.02
    # vtune 0.8 V away decays with 1 ms: under 5 mV after 1 ms * ln(160), in the supply-ramp channel only
    assert values["tune_settle_ms"][0] < 0.02
    assert values["tune_settle_ms"][1] == pytest.approx(np.log(0.8 / 0.005), abs=0.01)


def test_startup_that_never_settles_fails(tmp_path):
    record = startup_record()
    record["v(oute)"] = np.full_like(record["time"], 1.5)
    write(tmp_path / "startup.txt", record)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_with_a_stuck_tune_loop_fails(tmp_path):
    record = startup_record()
    record["v(xce.vtune)"] = np.zeros_like(record["time"])
    write(tmp_path / "startup.txt", record)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_without_vtune_fails(tmp_path):
    record = startup_record()
    del record["v(xcs.vtune)"]
    write(tmp_path / "startup.txt", record)
    with pytest.raises(MeasureError, match="xcs.vtune"):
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
