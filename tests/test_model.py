import dataclasses
import math

import numpy as np
import pytest

from murlo.model import (Loop, Matching, ModelError, agreement_db, compensation, crossover_hz, lagging_capacitance,
                         node_matrix, offset_drift, offset_parts, output_error, psrr_db, read_parameters)

# one pole at GATE: no Cc, no capacitance but GATE's, FB a plain resistive tap, 1:1 mirror
ONE_POLE = Loop(gm1=10e-6, gm_c=500e-6, c_x=0.0, r_up=10e6, r_dn=20e6, x_follow=0.01, tracking=0.5,
                fb_follow=0.0, c_vin_gate=0.0, c_vin_gate_lagging=0.0, tau_vin_gate=0.0, gm_mirror=30e-6,
                c_mirror=0.0, mirror_ratio=1.0, cc=0.0, cc_slow=0.0, r_z=0.0, c_gate=5e-12, pass_gm=50e-3,
                pass_gds=1e-3, pass_cgs=0.0, pass_cgd=0.0, pass_cdb=0.0, beta=0.5, r_string=80e3, c_ff=0.0,
                c_fb=0.0, c_fb_vin=0.0, c_out=0.0, sink_cd=0.0, sink_gd=1e-6)


def through_cascode(loop):
    """Share of X's current that the output cascode passes on to GATE."""
    g_x = 1 / (loop.r_dn * loop.x_follow)
    g_ds = loop.x_follow * (loop.gm_c + g_x) / (1 - loop.x_follow)
    return (loop.gm_c + g_ds) / (loop.gm_c + g_ds + g_x)


def pair_transconductance(loop):
    """FB to GATE: k gm1/2 through the mirror, gm1/2 through the cascode."""
    return loop.gm1 * (loop.mirror_ratio / 2 + 0.5 * through_cascode(loop))


def one_pole_psrr_db(loop, freq):
    """The same loop by hand: GATE's one pole, the pass and the string at VOUT."""
    s = 2j * math.pi * freq
    transconductance = loop.beta * pair_transconductance(loop)
    g_out = 1 / loop.r_up + 1 / loop.r_dn
    # GATE = (transconductance VOUT + tracking g_out VIN) / (g_out + s C)
    # VOUT (gds + 1/R) = (gm + gds) VIN - gm GATE
    pole = g_out + s * loop.c_gate
    numerator = loop.pass_gm + loop.pass_gds - loop.pass_gm * loop.tracking * g_out / pole
    denominator = loop.pass_gds + 1 / loop.r_string + loop.pass_gm * transconductance / pole
    return -20 * math.log10(abs(numerator / denominator))


@pytest.mark.parametrize("ratio", [1.0, 4.0])
@pytest.mark.parametrize("freq", [10.0, 1e3, 4.8e3, 1e5, 1e6])
def test_one_pole_loop(freq, ratio):
    loop = dataclasses.replace(ONE_POLE, mirror_ratio=ratio)
    assert psrr_db(loop, [freq])[0] == pytest.approx(one_pole_psrr_db(loop, freq), abs=0.1)


def test_mirror_ratio_sets_the_transconductance():
    # through_cascode is 0.9902, so 1:4 gives (2 + 0.4951)/(0.5 + 0.4951) = 2.507 times
    # the pair's transconductance of 1:1, 7.98 dB where the loop gain is high
    wider = dataclasses.replace(ONE_POLE, mirror_ratio=4.0)
    gain = psrr_db(wider, [10.0])[0] - psrr_db(ONE_POLE, [10.0])[0]
    assert gain == pytest.approx(7.98, abs=0.02)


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
    # gm1 (k/2 + 0.5 through_cascode) fb_follow VIN at GATE, as tracking g_out VIN would be
    transconductance = pair_transconductance(ONE_POLE)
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
    gain = (ONE_POLE.beta * pair_transconductance(ONE_POLE) / g_out * ONE_POLE.pass_gm
            / (ONE_POLE.pass_gds + 1 / ONE_POLE.r_string))
    assert crossing == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=0.01)


# split Cc

SPLIT = dataclasses.replace(ONE_POLE, cc=1e-12, cc_slow=2e-12, r_z=10e3)


def test_compensation_at_the_zero():
    # at omega = 1/(Rz Cc_slow) = 50 Mrad/s, s Rz Cc_slow = j, so
    # Y = j omega Cc + (1/Rz)(1 + j)/2 = 50 uS + j (50 + 50) uS
    admittance = compensation(SPLIT, 1j / (10e3 * 2e-12))
    assert admittance.real == pytest.approx(50e-6, rel=1e-9)
    assert admittance.imag == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("freq", [1e3, 8e6, 1e9])
def test_cc_stamps_between_vout_and_x(freq):
    s = 2j * math.pi * freq
    bare, bare_injected = node_matrix(ONE_POLE, s)
    split, split_injected = node_matrix(SPLIT, s)
    admittance = compensation(SPLIT, s)
    expected = np.zeros((4, 4), dtype=complex)
    expected[0, 0] = expected[2, 2] = admittance
    expected[0, 2] = expected[2, 0] = -admittance
    assert np.allclose(split[0] - bare[0], expected, rtol=0, atol=1e-9 * abs(admittance))
    assert np.array_equal(split_injected, bare_injected)


@pytest.mark.parametrize("ratio", [1.0, 4.0])
@pytest.mark.parametrize("r_z, active", [(0.0, 2e-12), (1e3, 2e-12), (1e9, 1e-12)])
def test_crossover_set_by_cc(ratio, r_z, active):
    # Cc from VOUT into X makes the loop gain beta G/(s Cc), with G the pair's transconductance.
    # Cc_slow counts while its zero, 1/(2 pi Rz Cc_slow), lies well above the crossover (159 MHz
    # at 1 kohm), and drops out well below it (159 Hz at 1 Gohm).
    loop = dataclasses.replace(ONE_POLE, mirror_ratio=ratio, cc=1e-12, cc_slow=1e-12, r_z=r_z, c_gate=1e-12)
    expected = loop.beta * pair_transconductance(loop) / (2 * math.pi * active)
    assert crossover_hz(loop, low=1.0) == pytest.approx(expected, rel=0.015)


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
    (lambda lines: [line for line in lines if not line.startswith("r_z ")], "missing r_z"),
    (lambda lines: [line for line in lines if not line.startswith("mirror_ratio ")], "missing mirror_ratio"),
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

MATCHING = Matching(gm1=10e-6, pair_sigma_vt=0.26e-3, sink_m_current=13.5e-6, sink_m_gm=50e-6,
                    sink_m_sigma_vt=1.5e-3, sink_o_current=13.5e-6, sink_o_gm=60e-6, sink_o_sigma_vt=0.8e-3,
                    mirror_current=12e-6, mirror_gm_per_amp=10.0, mirror_sigma_vt=1.2e-3, mirror_ratio=1.0)


@pytest.mark.parametrize("ratio, sink_m, sink_o, mirror", [
    # 1:1, through gm1: 50 uS x 1.5 mV, 60 uS x 0.8 mV and 12 uA x 10/V x 1.2 mV over 10 uS
    (1.0, 7.5e-3, 4.8e-3, 14.4e-3),
    # 1:4, through 2.5 gm1: the mirror-side sink four times over
    (4.0, 12e-3, 1.92e-3, 5.76e-3),
])
def test_offset_parts(ratio, sink_m, sink_o, mirror):
    parts = offset_parts(dataclasses.replace(MATCHING, mirror_ratio=ratio))
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 0.26e-3)
    assert parts["sink_m"] == pytest.approx(sink_m)
    assert parts["sink_o"] == pytest.approx(sink_o)
    assert parts["mirror"] == pytest.approx(mirror)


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
