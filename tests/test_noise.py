import math
from pathlib import Path

import numpy as np
import pytest

from murlo.noise import (FOLD_AND_MIRROR, NoiseError, device_power, integrated_rms, read_netlist,
                         read_spectrum, read_summary, role_devices, share_pct)

CASES = Path(__file__).parent / "cases"
CIRCUITS = Path(__file__).parent.parent / "circuits"
SUMMARY = CASES / "noise_summary.txt"
FLAT = CASES / "noise_core_flat.spice"
CORE = "xdut.xloops.xcore"
WIDTH = 100e3 - 10


def grid(points_per_decade=10):
    return np.logspace(0, 6, 6 * points_per_decade + 1)


def test_white_noise():
    freq = grid()
    assert integrated_rms(freq, np.full_like(freq, 10e-9)) == pytest.approx(10e-9 * math.sqrt(WIDTH), rel=1e-6)


def test_flicker_noise():
    freq = grid(3)
    k = 1e-12
    assert integrated_rms(freq, np.sqrt(k / freq)) == pytest.approx(math.sqrt(k * math.log(1e4)), rel=1e-6)


def test_white_plus_flicker():
    freq = grid(10)
    k, white = 4e-12, 20e-9
    psd = k / freq + white ** 2
    expected = math.sqrt(k * math.log(1e4) + white ** 2 * WIDTH)
    # a sum is no power law between points, so allow 1% at ten points a decade
    assert integrated_rms(freq, np.sqrt(psd)) == pytest.approx(expected, rel=0.01)


def test_band_is_10_hz_to_100_khz():
    freq = np.array([1.0, 9.99, 10.0, 1e3, 1e5, 1.0001e5, 1e6])
    density = np.array([1e-3, 1e-3, 10e-9, 10e-9, 10e-9, 1e-3, 1e-3])
    assert integrated_rms(freq, density) == pytest.approx(10e-9 * math.sqrt(WIDTH), rel=1e-6)


def test_spectrum_between_coarse_points():
    # band ends fall between points of a 1/f spectrum
    freq = np.array([3.0, 700.0, 3e5])
    k = 1e-12
    assert integrated_rms(freq, np.sqrt(k / freq)) == pytest.approx(math.sqrt(k * math.log(1e4)), rel=1e-6)


def test_file_white():
    freq, density = read_spectrum(CASES / "noise_white.txt")
    assert integrated_rms(freq, density) == pytest.approx(10e-9 * math.sqrt(WIDTH), rel=1e-6)


def test_file_garbled_fails():
    with pytest.raises(NoiseError):
        read_spectrum(CASES / "noise_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_spectrum(CASES / "no_such_spectrum.txt")


def test_short_spectrum_fails():
    freq, density = read_spectrum(CASES / "noise_short.txt")
    with pytest.raises(NoiseError):
        integrated_rms(freq, density)


@pytest.mark.parametrize("freq, density", [
    ([10, 5, 1e5, 1e6], [1e-8] * 4),
    ([1, 10, 1e5, 1e6], [1e-8, -1e-8, 1e-8, 1e-8]),
    ([1, 10, 1e5, 1e6], [1e-8, math.nan, 1e-8, 1e-8]),
])
def test_bad_spectrum_fails(freq, density):
    with pytest.raises(NoiseError):
        integrated_rms(freq, density)


# per-device summary

def entry(device, source):
    return f"n.{CORE}.{device}_{source}"


def test_summary_total_and_sources():
    total, sources = read_summary(SUMMARY)
    assert total == pytest.approx(20e-6, rel=1e-9)
    assert sum(sources.values()) == pytest.approx(400e-12, rel=1e-4)
    assert sources[entry("x1.nsg13_hv_nmos", "idid")] == pytest.approx(16e-12, rel=1e-9)
    assert sources[entry("x11.nr1", "body thermal noise")] == pytest.approx(16e-12, rel=1e-9)
    assert sources["rsupply_thermal"] == pytest.approx(1e-16, rel=1e-9)


def test_summary_leaves_out_aggregates():
    _, sources = read_summary(SUMMARY)
    for aggregate in [f"n.{CORE}.x1.nsg13_hv_nmos", f"n.{CORE}.x11.nr1", f"r.{CORE}.c1.r1", "rsupply"]:
        assert aggregate not in sources
    assert not any(key.startswith("inoise") for key in sources)


@pytest.mark.parametrize("device, power", [
    ("x1.nsg13_hv_nmos", 9e-12),
    ("x2.nsg13_hv_nmos", 16e-12),
    ("x3.nsg13_hv_nmos", 20e-12),
    ("x4.nsg13_hv_pmos", 5e-12),
])
def test_summary_duplicates_add_in_power(device, power):
    # a zero and a value, and two unequal values, each in both orders
    _, sources = read_summary(SUMMARY)
    assert sources[entry(device, "flicker")] == pytest.approx(power, rel=1e-9)


@pytest.mark.parametrize("device, power", [
    ("x1", 25e-12), ("x2", 25e-12), ("x3", 20e-12), ("x4", 5e-12), ("x5", 25e-12),
    ("x10", 225e-12), ("x11", 25e-12),
])
def test_device_power(device, power):
    _, sources = read_summary(SUMMARY)
    assert device_power(sources, f"{CORE}.{device}") == pytest.approx(power, rel=1e-9)


def test_device_without_entries_fails():
    _, sources = read_summary(SUMMARY)
    with pytest.raises(NoiseError):
        device_power(sources, f"{CORE}.x99")


def test_summary_missing_fails():
    with pytest.raises(OSError):
        read_summary(CASES / "no_such_summary.txt")


def test_summary_garbled_fails():
    with pytest.raises(NoiseError):
        read_summary(CASES / "noise_summary_garbled.txt")


@pytest.mark.parametrize("text", [
    "",
    "onoise_total_n.x1.nsg13_hv_nmos_idid = 2e-05\n",
    "onoise_total = 2e-05\n",
    "onoise_total = 2e-05\nonoise_total = 2e-05\nonoise_total_rsupply_thermal = 2e-05\n",
    "onoise_total = 2e-05\nonoise_total_rsupply_thermal = nan\n",
    "onoise_total = 2e-05\nonoise_total_rsupply_thermal = -2e-05\n",
    "onoise_total = 2e-05\nonoise_total_rsupply_thermal 2e-05\n",
    "onoise_total = 2e-05\nonoise_total_rsupply_thermal = 2e-05 V\n",
])
def test_bad_summary_fails(tmp_path, text):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_summary(path)


@pytest.mark.parametrize("total, good", [
    (20.19e-6, True), (19.81e-6, True), (20.21e-6, False), (19.79e-6, False),
])
def test_summary_must_give_back_total(tmp_path, total, good):
    path = tmp_path / "summary.txt"
    path.write_text(SUMMARY.read_text().replace("onoise_total = 2.000000e-05", f"onoise_total = {total:e}"))
    if good:
        assert read_summary(path)[0] == pytest.approx(total, rel=1e-9)
    else:
        with pytest.raises(NoiseError):
            read_summary(path)


# fold and mirror roles

def test_roles_in_flat_netlist():
    found = role_devices(read_netlist(FLAT, "murlo_core"), FOLD_AND_MIRROR)
    assert found == {"xsink_m": ["x1", "x2"], "xsink_o": ["x3"], "xtop_m": ["x4"], "xtop_o": ["x5"]}


def test_roles_in_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    names = ["murlo_bias", "murlo_amp", "murlo_divider", "murlo_core"]
    netlist.write_text("\n".join((CIRCUITS / f"{name}.sp").read_text() for name in names))
    found = role_devices(read_netlist(netlist, "murlo_core"), FOLD_AND_MIRROR)
    assert found == {role: [f"xamp.{role}"] for role in FOLD_AND_MIRROR}


def test_flattened_nets():
    leaves = {path: nets for path, nets, _ in read_netlist(CIRCUITS / "murlo_amp.sp", "murlo_amp")}
    assert leaves["xsink_o"] == ["fold_o", "nfold", "vss", "vss"]
    leaves = {path: nets for path, nets, _ in read_netlist(FLAT, "murlo_core")}
    assert leaves["x5"] == ["gate", "xamp_mirror", "vin", "vin"]
    assert "r1" not in leaves and "c1" not in leaves


def test_missing_role_fails(tmp_path):
    # the old amplifier fed its sinks from NB
    netlist = tmp_path / "old.spice"
    netlist.write_text(FLAT.read_text().replace("xamp_fold_m xamp_nfold VSS", "xamp_fold_m NB VSS")
                       .replace("VSS xamp_nfold xamp_fold_m", "VSS NB xamp_fold_m"))
    with pytest.raises(NoiseError, match="xsink_m"):
        role_devices(read_netlist(netlist, "murlo_core"), FOLD_AND_MIRROR)


def test_missing_cell_fails():
    with pytest.raises(NoiseError):
        read_netlist(FLAT, "murlo_amp")


def test_share():
    # 100 of 400 pV^2 sit in x1 to x5
    assert share_pct(SUMMARY, FLAT, "murlo_core", CORE) == pytest.approx(25.0, rel=1e-4)


def test_share_fails_for_device_without_entries():
    with pytest.raises(NoiseError):
        share_pct(SUMMARY, FLAT, "murlo_core", "xdut.xcore")
