"""Sizing table calculations"""

import math
import shutil

import numpy as np
import pytest

from rowlock import spice, tables

VDD = 0.7


def write_sweep(path, axis, vectors):
    """Write columns as ngspice wrdata does, one (axis, value) pair per vector"""
    columns = []
    for values in vectors:
        columns += [axis, values]
    np.savetxt(path, np.column_stack(columns))


def ramp(time_axis, start, duration, rising, vdd=VDD):
    fraction = np.clip((time_axis - start) / duration, 0, 1)
    return vdd * fraction if rising else vdd * (1 - fraction)


# Derivatives and derived columns

def test_derivative_of_square_law():
    vgs = np.arange(0, 0.71, 0.01)
    k, threshold = 2e-4, 0.25
    current = k * np.clip(vgs - threshold, 0, None) ** 2
    gm = tables.numeric_derivative(vgs, current)
    strong = vgs > threshold + 0.05
    assert np.allclose(gm[strong], 2 * k * (vgs[strong] - threshold), rtol=1e-6)


def test_derivative_at_sweep_ends():
    vgs = np.arange(0, 0.71, 0.01)
    gm = tables.numeric_derivative(vgs, 3e-4 * vgs ** 2)
    assert gm[0] == pytest.approx(0, abs=1e-12)
    assert gm[-1] == pytest.approx(6e-4 * vgs[-1], rel=1e-9)


def test_gm_over_id_of_exponential():
    vgs = np.arange(0, 0.31, 0.01)
    slope = 1.2 * 0.025852
    current = 1e-9 * np.exp(vgs / slope)
    columns = tables.derived_columns(vgs, current, current / slope, current / slope / 40,
                                     np.full_like(vgs, 50e-18))
    print(f"gm/ID of exponential: {columns['gm_over_id'][10]:.3f}")
    assert np.allclose(columns["gm_over_id"], 1 / slope, rtol=1e-9)
    assert np.allclose(columns["intrinsic_gain"], 40)


def test_derivative_of_exponential():
    vgs = np.arange(0, 0.31, 0.01)
    slope = 1.2 * 0.025852
    current = 1e-9 * np.exp(vgs / slope)
    step = 0.01 / slope
    central_error = math.sinh(step) / step
    gm = tables.numeric_derivative(vgs, current)
    assert np.allclose(gm[1:-1], central_error * current[1:-1] / slope, rtol=1e-9)


def test_ft_column():
    columns = tables.derived_columns([0.4], [10e-6], [100e-6], [5e-6], [50e-18])
    assert columns["ft"][0] == pytest.approx(100e-6 / (2 * math.pi * 50e-18))
    assert columns["ft"][0] == pytest.approx(318.3e9, rel=1e-3)


def test_agreement_check_fails_on_factor_of_two():
    vgs = np.arange(0, 0.71, 0.01)
    current = 1e-4 * vgs ** 2
    gm = 2e-4 * vgs
    assert tables.check_agreement("square law", gm, tables.numeric_derivative(vgs, current), current) < 1e-6
    with pytest.raises(spice.SpiceError, match="differ"):
        tables.check_agreement("square law", gm, 2 * tables.numeric_derivative(vgs, current), current)
    with pytest.raises(spice.SpiceError, match="differ"):
        tables.check_agreement("square law", gm, 0.5 * tables.numeric_derivative(vgs, current), current)


# gm/ID anchors

def test_anchor_on_strong_inversion_branch():
    vgs = np.arange(0, 0.71, 0.01)
    gm_over_id = np.concatenate([np.linspace(30, 35, 10), np.linspace(35, 2, len(vgs) - 10)])
    current, = tables.at_gm_over_id(gm_over_id, 20, vgs)
    expected = vgs[10] + (35 - 20) / (35 - 2) * (vgs[-1] - vgs[10])
    assert current == pytest.approx(expected, rel=1e-9)


def test_anchor_outside_table_fails():
    gm_over_id = np.linspace(25, 2, 71)
    with pytest.raises(ValueError, match="outside"):
        tables.at_gm_over_id(gm_over_id, 30, np.arange(71))
    with pytest.raises(ValueError, match="outside"):
        tables.at_gm_over_id(gm_over_id, 1, np.arange(71))


def test_lookup_reads_mid_rows(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    rows = []
    for vds, scale in ((0.35, 1.0), (0.15, 3.0)):
        for index, gm_over_id in enumerate(np.linspace(30, 2, 29)):
            current = scale * (index + 1) * 1e-6
            rows.append({"vds": vds, "vgs": index * 0.01, "id_per_fin": current,
                         "gm_per_fin": gm_over_id * current, "gds_per_fin": 1e-6,
                         "gm_over_id": gm_over_id, "intrinsic_gain": 1.0,
                         "cgg_per_fin": 50e-18, "ft": gm_over_id * 1e10})
    tables.write_csv(folder / "nmos_slvt.csv", tables.DEVICE_COLUMNS, rows)
    figures = tables.lookup("tt", "nmos_slvt", 16, folder=tmp_path)
    assert figures["id_per_fin"] == pytest.approx(15e-6, rel=1e-4)
    assert figures["ft"] == pytest.approx(16e10, rel=1e-4)


def test_lookup_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.lookup("tt", "nmos_slvt", 12, folder=tmp_path)


# Sweep files

def test_read_sweep_keeps_sign(tmp_path):
    axis = -tables.sweep_points(VDD)
    vectors = [axis * 1e-5, np.full_like(axis, 1e-5), np.full_like(axis, 1e-6),
               np.full_like(axis, 5e-17), axis * 5e-17]
    write_sweep(tmp_path / "vds0.3500", axis, vectors)
    grid, sweep = tables.read_sweep(tmp_path / "vds0.3500", VDD)
    assert grid[-1] == pytest.approx(VDD)
    assert sweep["ids"][-1] == pytest.approx(-0.7e-5)


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        tables.read_sweep(tmp_path / "vds0.3500", VDD)


def test_read_sweep_garbled_file_fails(tmp_path):
    path = tmp_path / "vds0.3500"
    path.write_text("0.0 1e-9 0.0 garbled\n")
    with pytest.raises(spice.SpiceError):
        tables.read_sweep(path, VDD)


def test_read_sweep_short_or_wrong_axis_fails(tmp_path):
    axis = tables.sweep_points(VDD)
    vectors = [np.ones_like(axis)] * len(tables.OPERATING_POINT)
    write_sweep(tmp_path / "short", axis[:-5], [values[:-5] for values in vectors])
    with pytest.raises(spice.SpiceError, match="axis"):
        tables.read_sweep(tmp_path / "short", VDD)
    write_sweep(tmp_path / "coarse", axis * 2, vectors)
    with pytest.raises(spice.SpiceError, match="axis"):
        tables.read_sweep(tmp_path / "coarse", VDD)


def test_read_sweep_missing_vector_fails(tmp_path):
    axis = tables.sweep_points(VDD)
    write_sweep(tmp_path / "vds0.3500", axis, [np.ones_like(axis)] * 4)
    with pytest.raises(spice.SpiceError, match="columns"):
        tables.read_sweep(tmp_path / "vds0.3500", VDD)


def test_read_sweep_non_finite_fails(tmp_path):
    axis = tables.sweep_points(VDD)
    vectors = [np.ones_like(axis) for _ in tables.OPERATING_POINT]
    vectors[1][3] = np.nan
    write_sweep(tmp_path / "vds0.3500", axis, vectors)
    with pytest.raises(spice.SpiceError, match="non-finite gm"):
        tables.read_sweep(tmp_path / "vds0.3500", VDD)


# Inverter measurements

def synthetic_inverter(tpd_fall=6e-12, tpd_rise=9e-12, slew_fall=8e-12, slew_rise=12e-12,
                       charge=2e-15, leakage=1e-6):
    """Inverter waveforms with known delays, 10-90 slews and supply charge"""
    time_axis = np.arange(0, 330e-12, 0.1e-12)
    node_in = np.where(time_axis < 150e-12, ramp(time_axis, 20e-12, 10e-12, True),
                       ramp(time_axis, 170e-12, 10e-12, False))
    full_fall, full_rise = slew_fall / 0.8, slew_rise / 0.8
    out_fall = ramp(time_axis, 25e-12 + tpd_fall - full_fall / 2, full_fall, False)
    out_rise = ramp(time_axis, 175e-12 + tpd_rise - full_rise / 2, full_rise, True)
    node_out = np.where(time_axis < 150e-12, out_fall, out_rise)
    pulse = np.where((time_axis >= 180e-12) & (time_axis < 190e-12), charge / 10e-12, 0.0)
    return time_axis, node_in, node_out, pulse + leakage


def test_inverter_delays_in_order():
    figures = tables.measure_inverter(*synthetic_inverter(), VDD)
    assert figures["tpd_fall_ps"] == pytest.approx(6.0, abs=0.02)
    assert figures["tpd_rise_ps"] == pytest.approx(9.0, abs=0.02)
    swapped = tables.measure_inverter(*synthetic_inverter(tpd_fall=9e-12, tpd_rise=6e-12), VDD)
    assert swapped["tpd_fall_ps"] == pytest.approx(9.0, abs=0.02)
    assert swapped["tpd_rise_ps"] == pytest.approx(6.0, abs=0.02)


def test_inverter_slews():
    figures = tables.measure_inverter(*synthetic_inverter(), VDD)
    assert figures["slew_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["input_slew_ps"] == pytest.approx(8.0, abs=0.05)


def test_inverter_energy_removes_leakage():
    figures = tables.measure_inverter(*synthetic_inverter(charge=2e-15, leakage=1e-6), VDD)
    assert figures["energy_fj"] == pytest.approx(0.5 * VDD * 2e-15 * 1e15, rel=0.01)
    figures = tables.measure_inverter(*synthetic_inverter(charge=4e-15, leakage=0.0), VDD)
    assert figures["energy_fj"] == pytest.approx(1.4, rel=0.01)


def test_inverter_energy_with_unequal_leakage():
    time_axis, node_in, node_out, current = synthetic_inverter(charge=2e-15, leakage=0.0)
    for low, high in ((1e-6, 3e-6), (3e-6, 1e-6)):
        leakage = np.where(node_in > VDD / 2, high, low)
        figures = tables.measure_inverter(time_axis, node_in, node_out, current + leakage, VDD)
        assert figures["energy_fj"] == pytest.approx(0.7, rel=0.02)


def test_inverter_without_output_edge_fails():
    time_axis, node_in, _, current = synthetic_inverter()
    with pytest.raises(spice.SpiceError, match="crossing"):
        tables.measure_inverter(time_axis, node_in, np.full_like(time_axis, VDD), current, VDD)


def test_inverter_in_phase_output_fails():
    time_axis, node_in, _, current = synthetic_inverter()
    with pytest.raises(spice.SpiceError):
        tables.measure_inverter(time_axis, node_in, node_in, current, VDD)


def test_crossing_direction_and_interpolation():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert tables.crossing(time_axis, wave, 0.25, True) == pytest.approx(0.25)
    assert tables.crossing(time_axis, wave, 0.25, False) == pytest.approx(1.75)
    assert tables.crossing(time_axis, wave, 0.25, True, after=1.0) == pytest.approx(2.25)
    with pytest.raises(spice.SpiceError):
        tables.crossing(time_axis, wave, 1.5, True)


# Real ngspice, one device at tt

def test_device_sweep_smoke(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    context = spice.Context(corner="tt", workdir=tmp_path, cells=[])
    print("sweeping nmos_slvt at tt", flush=True)
    rows = tables.sweep_device(context, "nmos_slvt")
    mid = tables.mid_rows(rows)
    assert len(mid) == len(tables.sweep_points(context.vdd))
    assert len(rows) == 2 * len(mid)
    assert mid[-1]["id_per_fin"] > 10e-6
    assert 20 < mid[0]["gm_over_id"] < 45
    assert all(row["cgg_per_fin"] > 0 for row in rows)
