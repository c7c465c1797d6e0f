import dataclasses
import math

import numpy as np
import pytest

from murlo.model import (Loop, Matching, ModelError, agreement_db, crossover_hz, lagging_capacitance, offset_drift,
                         offset_parts, output_error, psrr_db, read_parameters)

# one pole at GATE: no Cc, no capacitance but GATE's, FB a plain resistive tap
ONE_POLE = Loop(gm1=10e-6, gm_c=500e-6, c_x=0.0, r_up=10e6, r_dn=20e6, x_follow=0.01, tracking=0.5,
                fb_follow=0.0, c_vin_gate=0.0, c_vin_gate_lagging=0.0, tau_vin_gate=0.0, gm_mirror=30e-6,
                c_mirror=0.0, cc=0.0, c_gate=5e-12, pass_gm=50e-3, pass_gds=1e-3, pass_cgs=0.0, pass_cgd=0.0,
                pass_cdb=0.0, beta=0.5, r_string=80e3, c_ff=0.0, c_fb=0.0, c_fb_vin=0.0, c_out=0.0, sink_cd=0.0,
                sink_gd=1e-6)


def one_pole_psrr_db(loop, freq):
    """The same loop by hand: GATE's one pole, the pass and the string at VOUT."""
    s = 2j * math.pi * freq
    g_x = 1 / (loop.r_dn * loop.x_follow)
    g_ds = loop.x_follow * (loop.gm_c + g_x) / (1 - loop.x_follow)
    through_cascode = (loop.gm_c + g_ds) / (loop.gm_c + g_ds + g_x)
    transconductance = loop.beta * loop.gm1 * (2 + 0.5 * through_cascode)
    g_out = 1 / loop.r_up + 1 / loop.r_dn
    # GATE = (transconductance VOUT + tracking g_out VIN) / (g_out + s C)
    # VOUT (gds + 1/R) = (gm + gds) VIN - gm GATE
    pole = g_out + s * loop.c_gate
    numerator = loop.pass_gm + loop.pass_gds - loop.pass_gm * loop.tracking * g_out / pole
    denominator = loop.pass_gds + 1 / loop.r_string + loop.pass_gm * transconductance / pole
    return -20 * math.log10(abs(numerator / denominator))


@pytest.mark.parametrize("freq", [10.0, 1e3, 4.8e3, 1e5, 1e6])
def test_one_pole_loop(freq):
    assert psrr_db(ONE_POLE, [freq])[0] == pytest.approx(one_pole_psrr_db(ONE_POLE, freq), abs=0.1)


def test_twice_gm1_gains_6_db():
    doubled = dataclasses.replace(ONE_POLE, gm1=2 * ONE_POLE.gm1)
    gain = psrr_db(doubled, [1e3])[0] - psrr_db(ONE_POLE, [1e3])[0]
    assert gain == pytest.approx(20 * math.log10(2), abs=0.1)


def test_tracking_at_1_khz():
    # GATE's pole is at g_out/(2 pi C) = 1.5e-7/(2 pi 5 pF) = 4.77 kHz, so at 1 kHz
    # g_out/(g_out + sC) = 1/(1 + 0.2094j) = 0.95798 - 0.20064j. The numerator
    # gm + gds - gm tracking (0.95798 - 0.20064j) is 0.027051 + 0.005016j at 0.5 and
    # 0.007891 + 0.009029j at 0.9, of magnitudes 0.027512 and 0.011991, 7.21 dB apart.
    closer = dataclasses.replace(ONE_POLE, tracking=0.9)
    gain = psrr_db(closer, [1e3])[0] - psrr_db(ONE_POLE, [1e3])[0]
    assert gain == pytest.approx(7.21, abs=0.02)


def test_fb_following_vin_acts_as_tracking():
    # FB = beta VOUT + fb_follow VIN, and the pair turns fb_follow VIN into
    # gm1 (2 + 0.5 through_cascode) fb_follow VIN at GATE, as tracking g_out VIN would be
    g_x = 1 / (ONE_POLE.r_dn * ONE_POLE.x_follow)
    g_ds = ONE_POLE.x_follow * (ONE_POLE.gm_c + g_x) / (1 - ONE_POLE.x_follow)
    through_cascode = (ONE_POLE.gm_c + g_ds) / (ONE_POLE.gm_c + g_ds + g_x)
    transconductance = ONE_POLE.gm1 * (2 + 0.5 * through_cascode)
    g_out = 1 / ONE_POLE.r_up + 1 / ONE_POLE.r_dn
    following = dataclasses.replace(ONE_POLE, fb_follow=0.4 * g_out / transconductance)
    closer = dataclasses.replace(ONE_POLE, tracking=0.9)
    assert psrr_db(following, [1e3])[0] == pytest.approx(psrr_db(closer, [1e3])[0], abs=0.01)


def lagging(frequency, steady, lagging, tau):
    s = 2j * math.pi * frequency
    return frequency, s * steady + s * lagging / (1 + s * tau)


@pytest.mark.parametrize("tau", [800e-9, 30e-9])
def test_lagging_capacitance_read_back(tau):
    # 0.3 pF and 0.23 pF behind a pole at 0.2 or 5.3 MHz, read at 100 kHz and 1 MHz
    fit = lagging_capacitance(lagging(1e5, 0.3e-12, 0.23e-12, tau), lagging(1e6, 0.3e-12, 0.23e-12, tau))
    assert fit == pytest.approx((0.3e-12, 0.23e-12, tau), rel=1e-6)


def test_plain_capacitance_has_no_lag():
    with pytest.raises(ModelError, match="no capacitance behind a pole"):
        lagging_capacitance(lagging(1e5, 0.5e-12, 0.0, 0.0), lagging(1e6, 0.5e-12, 0.0, 0.0))


def test_crossover_of_one_pole_loop():
    # loop gain A0 / (1 + s/p) crosses 1 near A0 p
    g_out = 1 / ONE_POLE.r_up + 1 / ONE_POLE.r_dn
    crossing = crossover_hz(ONE_POLE, low=1.0)
    pole = g_out / (2 * math.pi * ONE_POLE.c_gate)
    g_x = 1 / (ONE_POLE.r_dn * ONE_POLE.x_follow)
    g_ds = ONE_POLE.x_follow * (ONE_POLE.gm_c + g_x) / (1 - ONE_POLE.x_follow)
    through_cascode = (ONE_POLE.gm_c + g_ds) / (ONE_POLE.gm_c + g_ds + g_x)
    gain = (ONE_POLE.beta * ONE_POLE.gm1 * (2 + 0.5 * through_cascode) / g_out * ONE_POLE.pass_gm
            / (ONE_POLE.pass_gds + 1 / ONE_POLE.r_string))
    assert crossing == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=0.01)


@pytest.mark.parametrize("model, transistors", [(31.0, 34.5), (34.5, 31.0)])
def test_agreement_either_side(model, transistors):
    assert agreement_db(model, transistors) == pytest.approx(3.5)


def test_crossover_needs_a_crossing():
    flat = dataclasses.replace(ONE_POLE, gm1=1e-12)
    with pytest.raises(ModelError):
        crossover_hz(flat)


# parameter files

def write(tmp_path, lines):
    path = tmp_path / "parameters.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def complete_lines():
    return [f"{field.name} = {getattr(ONE_POLE, field.name)!r}" for field in dataclasses.fields(Loop)
            if field.name != "c_load"]


def test_parameter_file_reads_back(tmp_path):
    loop = read_parameters(write(tmp_path, ["# block parameters"] + complete_lines()), c_load=50e-12)
    assert loop == dataclasses.replace(ONE_POLE, c_load=50e-12)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="parameter file"):
        read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[1:], "missing gm1"),
    (lambda lines: lines + ["gm1 = 1e-5"], "given twice"),
    (lambda lines: lines + ["gm1 1e-5"], "not a `name = value` line"),
    (lambda lines: [lines[0].replace("1e-05", "ten")] + lines[1:], "not a number"),
    (lambda lines: lines + ["bandwidth = 3"], "unknown parameter"),
    (lambda lines: [lines[0].replace("1e-05", "nan")] + lines[1:], "not finite"),
])
def test_garbled_parameter_file(tmp_path, damage, message):
    lines = complete_lines()
    assert lines[0] == "gm1 = 1e-05"
    with pytest.raises(ModelError, match=message):
        read_parameters(write(tmp_path, damage(lines)))


# offset and trim

MATCHING = Matching(gm1=10e-6, pair_sigma_vt=0.26e-3, sink_m_current=5e-6, sink_m_gm=50e-6,
                    sink_m_sigma_vt=1.5e-3, sink_o_current=18.5e-6, sink_o_gm=185e-6, sink_o_sigma_vt=0.8e-3,
                    mirror_current=18e-6, mirror_gm_per_amp=10.0, mirror_sigma_vt=1.2e-3)


def test_offset_parts():
    parts = offset_parts(MATCHING)
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 0.26e-3)
    # 4 x 50 uS x 1.5 mV through 2.5 gm1 is 12 mV
    assert parts["sink_m"] == pytest.approx(12e-3)
    assert parts["sink_o"] == pytest.approx(185e-6 * 0.8e-3 / 25e-6)


def test_drift_is_the_current_share_in_proportion_to_kelvin():
    parts = offset_parts(MATCHING)
    current = math.sqrt(parts["sink_m"] ** 2 + parts["sink_o"] ** 2 + parts["mirror"] ** 2)
    assert offset_drift(MATCHING, 27.0) == pytest.approx(0.0, abs=1e-12)
    assert offset_drift(MATCHING, -40.0) / current == pytest.approx(-0.2232, abs=1e-4)


def test_output_error_against_code():
    assert output_error(8) == pytest.approx(0.0, abs=1e-12)
    assert output_error(0) == pytest.approx(0.6 * 216 / 116 - 1.2)
    assert output_error(15) == pytest.approx(0.6 * 216 / 101 - 1.2)
    # 5 mV at FB is 10 mV at VOUT at code 1000
    assert output_error(8, offset=5e-3) == pytest.approx(10e-3)
    assert np.all(np.diff([output_error(code) for code in range(16)]) > 0)
