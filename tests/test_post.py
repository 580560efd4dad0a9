# -----------------------------------------------------------------------------
# test_post.py    Bench figures from synthetic run folders
# -----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from pepcap import post
from pepcap.measure import MeasureError


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[key]) for key in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_channel_gain_and_centre(tmp_path):
    time = np.arange(0, 4e-3 + 5e-7, 1e-6)
    source = 0.0212 * np.sin(2 * math.pi * 1e3 * time)
    out = 0.9 + 0.012 - 2.0 * source
    write(tmp_path, "channel.txt", {"time": time, "v(out)": out, "v(src)": source, "v(vdd)": np.full_like(time, 1.8)})
    figures = post.channel(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert figures["out_mid_mv"] == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("out_tau, vref_tau", [(1e-3, 0.2e-3), (0.2e-3, 1e-3)])
def test_startup_takes_the_later_of_out_and_vref(tmp_path, out_tau, vref_tau):
    time = np.arange(0, 10e-3, 2e-6)
    vdd = np.full_like(time, 1.8)
    out = 0.9 - 0.9 * np.exp(-time / out_tau)
    vref = 0.5 - 0.5 * np.exp(-time / vref_tau)
    write(tmp_path, "startup.txt", {"time": time, "v(out)": out, "v(vdd)": vdd, "v(x1.vref)": vref,
                                    "v(x1.settle)": vdd})
    write(tmp_path, "startup_op.txt", {"vref_op": 0.5})
    expected = max(out_tau * math.log(0.9 / 0.05), vref_tau * math.log(1 / 0.05))
    assert post.startup(str(tmp_path))["t_settle_ms"] == pytest.approx(1e3 * expected, rel=0.01)


def test_psrr_ratio(tmp_path):
    write(tmp_path, "psrr.txt", {"signal": 2.0, "supply": 0.02})
    assert post.psrr(str(tmp_path))["psrr_db"] == pytest.approx(40.0)


def test_pseudo_corner(tmp_path):
    capacitance = 3.4e-12
    write(tmp_path, "pseudo.txt", {"conductance": 1e-12, "susceptance": -2 * math.pi * 1e3 * capacitance})
    figures = post.pseudo(str(tmp_path))
    assert figures["f_corner_hz"] == pytest.approx(1e-12 / (2 * math.pi * capacitance))
    assert figures["cx_pf"] == pytest.approx(3.4)


def test_pseudo_refuses_negative_conductance(tmp_path):
    write(tmp_path, "pseudo.txt", {"conductance": -1e-12, "susceptance": 1e-8})
    with pytest.raises(MeasureError):
        post.pseudo(str(tmp_path))


def test_leak_in_femtoamps(tmp_path):
    write(tmp_path, "leak.txt", {"current": -3.5e-14})
    assert post.leak(str(tmp_path))["i_in_fa"] == pytest.approx(-35.0)


def test_codes_must_be_in_order(tmp_path):
    write(tmp_path, "codes.txt", {"code": np.arange(16)[::-1], "gain_db": np.linspace(4.4, 7.7, 16)})
    with pytest.raises(MeasureError):
        post.codes(str(tmp_path))


def write_noise(folder, conductance):
    frequency = np.logspace(1, math.log10(40e3), 200)
    write(folder, "noise_gain.txt", {"gain": 2.0})
    write(folder, "junctions.txt", {"g_mic": conductance})
    write(folder, "noise_transistors.txt", {"frequency": frequency, "transistors": np.full_like(frequency, 2e-8)})
    write(folder, "noise_total.txt", {"frequency": frequency, "total": np.full_like(frequency, 4e-8)})


def test_noise_refers_output_to_input(tmp_path):
    write_noise(tmp_path, 3.5e-15)
    figures = post.noise(str(tmp_path))
    assert figures["vn_transistors_uv"] == pytest.approx(1e-2 * math.sqrt(19980), rel=1e-3)
    assert figures["vn_uv"] == pytest.approx(2e-2 * math.sqrt(19980), rel=1e-3)
    assert figures["g_mic_fs"] == pytest.approx(3.5)


def test_noise_refuses_negative_conductance(tmp_path):
    write_noise(tmp_path, -2e-15)
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path))


def test_noise_needs_the_conductance(tmp_path):
    write_noise(tmp_path, 1e-15)
    (tmp_path / "junctions.txt").write_text(" g_mic\n")
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path))


def test_missing_run_file_exits_one(tmp_path, capsys):
    assert post.main(["post", "thd", str(tmp_path)]) == 1
    assert "thd" in capsys.readouterr().err


def test_unknown_bench_exits_two():
    assert post.main(["post", "nobench", "."]) == 2


def write_burst(folder, vref_before, vref_after, out_after, stop=21.5e-3):
    time = np.arange(0, stop + 1e-6, 2e-6)
    vref = np.where(time < 1.1e-3, vref_before, vref_after)
    out = np.where(time < 20.9e-3, 1.5, out_after)
    write(folder, "burst.txt", {"time": time, "v(out)": out, "v(vdd)": np.full_like(time, 1.8), "v(x1.vref)": vref})


@pytest.mark.parametrize("before, after", [(0.540, 0.523), (0.523, 0.540)])
def test_burst_shift_keeps_its_sign(tmp_path, before, after):
    write_burst(tmp_path, before, after, 0.857)
    figures = post.burst(str(tmp_path))
    assert figures["vref_shift_mv"] == pytest.approx(1e3 * (after - before), abs=1e-6)
    assert figures["out_mid_mv"] == pytest.approx(-43.0, abs=1e-6)


def test_burst_needs_the_recovery(tmp_path):
    write_burst(tmp_path, 0.54, 0.54, 0.9, stop=15e-3)
    with pytest.raises(MeasureError):
        post.burst(str(tmp_path))
