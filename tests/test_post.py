# -----------------------------------------------------------------------------
# test_post.py    Bench figures from synthetic run folders
# -----------------------------------------------------------------------------
import math
import pathlib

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


def write_noise(folder, conductance, stacks=(13e9, 40e9)):
    frequency = np.logspace(1, math.log10(40e3), 200)
    write(folder, "noise_gain.txt", {"gain": 2.0})
    write(folder, "stacks.txt", {"r_bias": stacks[0], "r_input": stacks[1]})
    write(folder, "junctions.txt", {"g_mic": conductance})
    write(folder, "noise_transistors.txt", {"frequency": frequency, "transistors": np.full_like(frequency, 2e-8)})
    write(folder, "noise_total.txt", {"frequency": frequency, "total": np.full_like(frequency, 4e-8)})


def test_noise_refers_output_to_input(tmp_path):
    write_noise(tmp_path, 3.5e-15)
    figures = post.noise(str(tmp_path))
    assert figures["vn_transistors_uv"] == pytest.approx(1e-2 * math.sqrt(19980), rel=1e-3)
    assert figures["vn_uv"] == pytest.approx(2e-2 * math.sqrt(19980), rel=1e-3)
    # white noise through the A-weighting keeps about 12.47 kHz of the band
    assert figures["vn_a_uv"] == pytest.approx(2e-2 * math.sqrt(12468), rel=0.02)
    assert figures["g_mic_fs"] == pytest.approx(3.5)
    assert figures["r_bias_gohm"] == pytest.approx(13.0)
    assert figures["r_input_gohm"] == pytest.approx(40.0)


@pytest.mark.parametrize("stacks", [(-13e9, 40e9), (13e9, 0.0)])
def test_noise_refuses_a_stack_that_is_not_positive(tmp_path, stacks):
    write_noise(tmp_path, 3.5e-15, stacks)
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path))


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
    write(folder, "burst.txt", {"time": time, "v(out)": out, "v(vdd)": np.full_like(time, 1.8), "v(x1.xota.inpf)": vref})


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

# ---------------------------------------------------------------- stress benches
CASES = pathlib.Path(__file__).parent / "cases"


def stress_folder(tmp_path, case, reverse):
    lines = (CASES / case).read_text().splitlines()
    rows = lines[1:][::-1] if reverse else lines[1:]
    (tmp_path / "stress.txt").write_text("\n".join([lines[0]] + rows) + "\n")
    return str(tmp_path)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("case, shift_mv, out_mid_mv", [("stress_negative_worst.txt", 5.0, -20.0),
                                                         ("stress_positive_worst.txt", 7.5, 36.0)])
def test_stress_takes_the_worst_direction(tmp_path, case, shift_mv, out_mid_mv, reverse):
    figures = post.stress(stress_folder(tmp_path, case, reverse))
    assert figures["shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    assert figures["out_mid_mv"] == pytest.approx(out_mid_mv, abs=1e-6)


@pytest.mark.parametrize("case", ["stress_one_direction.txt", "stress_garbled.txt"])
def test_stress_refuses_incomplete_runs(tmp_path, case):
    with pytest.raises(MeasureError):
        post.stress(stress_folder(tmp_path, case, False))


def test_stress_needs_its_file(tmp_path):
    with pytest.raises(MeasureError):
        post.stress(str(tmp_path))


# ---------------------------------------------------------------- filtered nodes at power-up
def startup_filters_folder(tmp_path, taus):
    time = np.arange(0, 8e-3, 2e-6)
    vdd = np.full_like(time, 1.8)
    out_tau, inpf_tau, ibf_tau = taus
    write(tmp_path, "startup_filters.txt", {"time": time,
                                            "v(out)": 0.9 - 0.9 * np.exp(-time / out_tau),
                                            "v(vdd)": vdd,
                                            "v(x1.xota.inpf)": 0.63 - 0.63 * np.exp(-time / inpf_tau),
                                            "v(x1.xota.ibf)": 0.69 + 1.11 * np.exp(-time / ibf_tau)})
    write(tmp_path, "startup_filters_op.txt", {"inpf_op": 0.63, "ibf_op": 0.69})
    return str(tmp_path)


@pytest.mark.parametrize("taus", [(0.1e-3, 0.5e-3, 0.2e-3), (0.5e-3, 0.1e-3, 0.2e-3), (0.1e-3, 0.2e-3, 0.5e-3)])
def test_startup_filters_takes_the_latest_node(tmp_path, taus):
    out_tau, inpf_tau, ibf_tau = taus
    expected = max(out_tau * math.log(0.9 / 0.05), inpf_tau * math.log(0.63 / 0.010), ibf_tau * math.log(1.11 / 0.010))
    figures = post.startup_filters(startup_filters_folder(tmp_path, taus))
    assert figures["t_settle_ms"] == pytest.approx(1e3 * expected, rel=0.01)


def test_startup_filters_refuses_a_garbled_operating_point(tmp_path):
    folder = startup_filters_folder(tmp_path, (0.1e-3, 0.1e-3, 0.1e-3))
    (tmp_path / "startup_filters_op.txt").write_text((CASES / "startup_filters_op_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.startup_filters(folder)


def test_startup_filters_refuses_an_unsettled_node(tmp_path):
    with pytest.raises(MeasureError):
        post.startup_filters(startup_filters_folder(tmp_path, (0.1e-3, 5e-3, 0.1e-3)))


def write_code_step(folder, before, dip, end):
    # OUT sits at before, falls by dip at the code change and recovers to end
    time = np.arange(0, 30e-3 + 2.5e-6, 5e-6)
    recovery = end + (before + dip - end) * np.exp(-(time - 2e-3) / 3e-3)
    out_mid = np.where(time <= 2e-3 + 1e-9, before, recovery)
    write(folder, "code_step.txt", {"time": time, "v(out)": 0.9 + out_mid, "v(vdd)": np.full_like(time, 1.8)})


@pytest.mark.parametrize("dip", [-0.138, 0.138])
def test_code_step_before_step_and_end(tmp_path, dip):
    write_code_step(tmp_path, 0.005, dip, -0.076)
    figures = post.code_step(str(tmp_path))
    assert figures["out_before_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["out_step_mv"] == pytest.approx(1e3 * dip, abs=0.5)
    assert figures["out_end_mv"] == pytest.approx(-76.0, abs=0.1)


def test_code_step_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        post.code_step(str(tmp_path))
