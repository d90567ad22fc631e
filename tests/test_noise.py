from dataclasses import replace

import numpy as np
import pytest

from elerin import MeasurementError
from elerin import noise

TYPICAL = noise.CapModel(area=1.5e-15, perimeter=40e-18)
ROOM = 300 - 273.15
KT = noise.BOLTZMANN * 300


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's own default of abs=1e-12 would pass any capacitance or charge here
    return pytest.approx(expected, rel=rel, abs=abs)


def cmim(side):
    return TYPICAL.capacitance(side, side, 27)


INT1 = """\
.subckt elerin_int1 inp inn fbp fbn outp outn vgp vgn vcm vcmx vdd vss
xcsp vgp sbp cap_cmim w=17.27u l=17.27u   ; sampling
xcfbp vgp fbbp cap_cmim w=17.27u
+ l=17.27u
xctp vgp tbp cap_cmim w=5.72u l=5.72u
xcap vgp abp cap_cmim w=12.6u l=12.6u
xcbp vgp bbp cap_cmim w=12.6u l=12.6u
xcip vgp outp cap_cmim w=27.33u l=27.33u
xrap vgp outp p2b p2 vbp vbn vdd vss elerin_ringamp
xcsn vgn sbn cap_cmim w=17.27u l=17.27u
xcfbn vgn fbbn cap_cmim w=17.27u l=17.27u
xctn vgn tbn cap_cmim w=5.72u l=5.72u
xcan vgn abn cap_cmim w=12.6u l=12.6u
xcbn vgn bbn cap_cmim w=12.6u l=12.6u
xcin vgn outn cap_cmim w=27.33u l=27.33u
xran vgn outn p2b p2 vbp vbn vdd vss elerin_ringamp
* wire load estimate
cw1 vgp vss 20f
cw2 vgn vss 20f
cw3 sbp vss 10f
.ends elerin_int1
"""

INT2 = """\
.subckt elerin_int2 inp inn outp outn vcm vcmx vdd vss
xc12p vgp c12bp cap_cmim w=16.28u l=16.28u
xcdp vgp dbp cap_cmim w=21.75u l=21.75u
xcbp vgp ebp cap_cmim w=14.78u l=14.78u
xcip vgp outp cap_cmim w=13.56u l=13.56u
xrap vgp outp p1b p1 vbp vbn vdd vss elerin_ringamp
xc12n vgn c12bn cap_cmim w=16.28u l=16.28u
xcdn vgn dbn cap_cmim w=21.75u l=21.75u
xcbn vgn ebn cap_cmim w=14.78u l=14.78u
xcin vgn outn cap_cmim w=13.56u l=13.56u
xran vgn outn p1b p1 vbp vbn vdd vss elerin_ringamp
cw3 vgp vss 10f
cw4 vgn vss 10f
.ends elerin_int2
"""

RINGAMP = """\
.subckt elerin_ringamp vg out rst rstb vbp vbn vdd vss
xcc vg a0 cap_cmim w=33u l=33u
xm1n a1 a0 vss vss sg13_lv_nmos w=2u l=0.18u
xm1p a1 a0 vdd vdd sg13_lv_pmos w=4u l=0.18u
xaz1n a0 rst a1 vss sg13_lv_nmos w=1u l=0.13u
xaz1p a0 rstb a1 vdd sg13_lv_pmos w=2u l=0.13u
xcosp a1 in2p cap_cmim w=2.8u l=2.8u
xcosn a1 in2n cap_cmim w=2.8u l=2.8u
cw1 a1 vss 3f
cw5 vg vss 5f
.ends elerin_ringamp
"""


def netlist(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sides(tmp_path, int1=INT1, int2=INT2, model=TYPICAL):
    path = netlist(tmp_path, int1 + int2)
    result = []
    for name, roles in (("elerin_int1", noise.INT1_ROLES), ("elerin_int2", noise.INT2_ROLES)):
        subckt = noise.read_subckt(name, path)
        caps = noise.capacitors(subckt, model, 27)
        result.append({side: noise.side(subckt, caps, names) for side, names in roles.items()})
    return result


# values and capacitors

def test_ktc_of_one_picofarad_at_300_kelvin():
    assert noise.ktc_voltage(1e-12, ROOM) == approx(64.36e-6, abs=0.01e-6)
    assert noise.ktc_charge(1e-12, ROOM) == approx(4.142e-33, rel=1e-3)


def test_spice_numbers():
    assert noise.spice_number("17.27u") == approx(17.27e-6)
    assert noise.spice_number("20f") == approx(20e-15)
    assert noise.spice_number("1.5E-15") == approx(1.5e-15)
    assert noise.spice_number("2meg") == approx(2e6)
    with pytest.raises(MeasurementError):
        noise.spice_number("17.27.u")


def test_cmim_capacitance():
    assert TYPICAL.capacitance(10, 10, 27) == approx(151.6e-15, rel=1e-9)
    assert TYPICAL.capacitance(17.27, 17.27, 27) == approx(450.1e-15, rel=1e-3)
    slow = noise.CapModel(area=1.1 * 1.5e-15, perimeter=40e-18, tc1=3.6e-6, tc2=2e-9)
    assert slow.capacitance(10, 10, 85) == approx(166.6e-15 * (1 + 3.6e-6 * 58 + 2e-9 * 58**2))


def test_unit_instances_add_up_under_their_common_name(tmp_path):
    path = netlist(tmp_path, ".subckt cell vg a b\n"
                   "xcsp1 vg a cap_cmim w=7.02u l=7.02u\nxcsp2 vg a cap_cmim w=7.02u l=7.02u\n"
                   "xc12p vg b cap_cmim w=10u l=10u\ncw1 a 0 5f\n.ends cell\n")
    caps = noise.capacitors(noise.read_subckt("cell", path), TYPICAL, 27)
    assert sorted(caps) == ["cw1", "xc12p", "xcsp"]
    assert caps["xcsp"].farads == approx(2 * cmim(7.02))
    assert (caps["xcsp"].plus, caps["xcsp"].minus) == ("vg", "a")


def test_unit_instances_on_other_nodes_raise(tmp_path):
    path = netlist(tmp_path, ".subckt cell vg a b\n"
                   "xcsp1 vg a cap_cmim w=7.02u l=7.02u\nxcsp2 vg b cap_cmim w=7.02u l=7.02u\n.ends cell\n")
    with pytest.raises(MeasurementError):
        noise.capacitors(noise.read_subckt("cell", path), TYPICAL, 27)


def test_cap_model_follows_the_corner_section(tmp_path):
    (tmp_path / "capacitors_mod.lib").write_text(
        ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    (tmp_path / "cornerCAP.lib").write_text(
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.include capacitors_mod.lib\n.ENDL cap_typ\n"
        ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.include capacitors_mod.lib\n.ENDL cap_wcs\n"
        ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.include capacitors_mod.lib\n.ENDL cap_bcs\n")
    for section, area in (("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15), ("cap_typ", 1.5e-15)):
        header = tmp_path / f"{section}.spice"
        header.write_text(f"* corner\n.lib {tmp_path}/cornerCAP.lib {section}\n.temp 85\n")
        model = noise.cap_model(header)
        assert model.area == approx(area)
        assert model.perimeter == approx(40e-18)
        assert model.tc1 == approx(3.6e-6)


def test_cap_model_needs_the_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(MeasurementError):
        noise.cap_model(header)


# netlist faults

def test_missing_capacitor_raises(tmp_path):
    with pytest.raises(MeasurementError, match="xcsp"):
        sides(tmp_path, int1=INT1.replace("xcsp vgp sbp", "xcsq vgp sbp"))


def test_missing_subcircuit_raises(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_subckt("elerin_int1", netlist(tmp_path, INT2))


@pytest.mark.parametrize("line", [
    "xcsp vgp sbp cap_cmim w=17.27u l=abc",
    "xcsp vgp sbp cap_cmim w=17.27u",
    "xcsp vgp sbp cap_cmim w={wcs} l=17.27u",
    "xcsp vgp cap_cmim w=17.27u l=17.27u",
    "xcsp vgp sbp cap_cmim w=17.27u l=",
])
def test_garbled_capacitor_line_raises(tmp_path, line):
    int1 = INT1.replace("xcsp vgp sbp cap_cmim w=17.27u l=17.27u   ; sampling", line)
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=int1)


def test_garbled_wire_load_raises(tmp_path):
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=INT1.replace("cw1 vgp vss 20f", "cw1 vgp vss twenty"))


def test_integrating_capacitor_off_the_ring_amplifier_raises(tmp_path):
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=INT1.replace("xcip vgp outp", "xcip vgx outp"))


def test_unterminated_subcircuit_raises(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_subckt("elerin_int1", netlist(tmp_path, INT1.replace(".ends elerin_int1", "")))


@pytest.mark.parametrize("old, new", [
    ("xcsp vgp sbp", "xcsp tp sbp"),
    ("xcap vgp abp", "xcap abp vgp"),
    ("xcdp vgp dbp", "xcdp tp dbp"),
])
def test_branch_off_the_virtual_ground_raises(tmp_path, old, new):
    with pytest.raises(MeasurementError, match="top plate"):
        sides(tmp_path, int1=INT1.replace(old, new), int2=INT2.replace(old, new))


def test_unknown_capacitor_on_the_virtual_ground_raises(tmp_path):
    int1 = INT1.replace("* wire load estimate", "xcxp vgp xbp cap_cmim w=5u l=5u")
    with pytest.raises(MeasurementError, match="xcxp"):
        sides(tmp_path, int1=int1)


def test_damping_not_above_the_cross_capacitor_raises(tmp_path):
    with pytest.raises(MeasurementError, match="xcdp"):
        sides(tmp_path, int2=INT2.replace("xcdp vgp dbp cap_cmim w=21.75u l=21.75u",
                                          "xcdp vgp dbp cap_cmim w=14.78u l=14.78u"))


# sides and coefficients

def test_sides_split_branch_and_common_mode_capacitors(tmp_path):
    first, second = sides(tmp_path)
    p = first["p"]
    assert p.sample == approx(cmim(17.27))
    assert p.sample == approx(450.1e-15, rel=1e-3)
    assert p.integrate == approx(1124.8e-15, rel=1e-3)
    assert p.feedback == approx(cmim(17.27))
    assert p.branch == approx(2 * cmim(17.27) + cmim(5.72))
    assert p.cmfb == approx(2 * cmim(12.6))
    assert p.parasitic == approx(20e-15)
    assert p.total == approx(p.branch + p.cmfb + p.integrate + 20e-15)

    n = second["n"]
    assert n.damp == approx(cmim(21.75) - cmim(14.78))
    assert n.damp == approx((713.4 - 330.9) * 1e-15, rel=2e-3)
    assert n.branch == approx(cmim(16.28) + n.damp)
    assert n.cmfb == approx(2 * cmim(14.78))
    assert n.switched == approx(cmim(16.28) + cmim(21.75) + cmim(14.78))
    assert n.parasitic == approx(10e-15)


def test_extra_parasitic_adds_to_every_side(tmp_path):
    path = netlist(tmp_path, INT1)
    subckt = noise.read_subckt("elerin_int1", path)
    caps = noise.capacitors(subckt, TYPICAL, 27)
    for name, roles in noise.INT1_ROLES.items():
        assert noise.side(subckt, caps, roles, 40e-15).parasitic == approx(60e-15)


def test_coefficients_and_signal_transfer(tmp_path):
    first, second = sides(tmp_path)
    co = noise.Coefficients.from_sides(first["p"], second["p"])
    assert co.k_in == approx(0.400, abs=2e-3)
    assert co.k1 == approx(co.k_in)
    assert co.rho == approx(0.42, abs=3e-3)
    assert co.k2 == approx(0.605, abs=3e-3)
    assert abs(noise.stf(0.0, co)) == approx(1.0, abs=1e-9)
    relative = 20 * np.log10(abs(noise.stf(10e6, co)) / abs(noise.stf(1e6, co)))
    assert relative == approx(-3.0, abs=0.1)


# band fraction and referral

# share of a white sequence inside the band, flat and first-differenced
FLAT = 0.2
DIFFERENCED = 0.4 - 2 / np.pi * np.sin(0.2 * np.pi)


def plain_side(sample, integrate, branch=0.0, cmfb=0.0, parasitic=0.0, **rest):
    return noise.Side(sample=sample, integrate=integrate, branch=branch, cmfb=cmfb,
                      parasitic=parasitic, **rest)


def test_white_noise_at_vg1_keeps_one_fifth_in_band():
    f = noise.band_grid()
    one = plain_side(1.0, 2.5, branch=3.0)
    assert noise.inband(f, noise.white(1.0), noise.vg1_referral(f, one)) == approx(FLAT, rel=1e-9)


def test_white_noise_at_vg2_is_first_differenced():
    f = noise.band_grid()
    two = plain_side(1.0, 1.0, branch=1.0)
    assert noise.inband(f, noise.white(1.0), noise.vg2_referral(f, two, 1.0)) == approx(DIFFERENCED, rel=1e-4)


def test_vg1_referral_is_charge_over_cs():
    one = plain_side(0.45e-12, 1.125e-12, branch=1.4e-12)
    error = 1e-16 * abs(noise.vg1_referral(np.array([3e6]), one))[0]
    assert error == approx(222.2e-6, rel=1e-3)


def test_vg2_referral_is_first_difference_over_c12_k_in():
    two = plain_side(0.4e-12, 0.278e-12, branch=1.4e-12)
    quarter = noise.SAMPLE_RATE / 4
    error = 1e-16 * abs(noise.vg2_referral(np.array([quarter]), two, 0.4))[0]
    assert error == approx(np.sqrt(2) * 625e-6, rel=1e-9)


def test_ringamp_charge_keeps_the_previous_lock_on_ci():
    one = plain_side(0.45e-12, 1.125e-12, branch=1.2e-12, cmfb=0.25e-12, parasitic=0.015e-12)
    dc, nyquist = noise.ringamp_charge(np.array([0.0, noise.SAMPLE_RATE / 2]), one)
    assert abs(dc) == approx(1.465e-12)
    assert abs(nyquist) == approx(1.465e-12 + 2 * 1.125e-12)


# every term of the estimate against its closed form, both sides, unweighted

ONE = plain_side(0.5e-12, 1.25e-12, branch=1.1e-12, cmfb=0.5e-12, parasitic=0.05e-12, feedback=0.5e-12)
TWO = plain_side(0.7e-12, 0.5e-12, branch=1.39e-12, cmfb=1.2e-12, parasitic=0.03e-12, damp=0.69e-12)
K_IN = 0.4
LOCK = 1e-8
COUPLED = 4e-9


def ring(offset=0.0, coupling=0.0, density=1e-60):
    frequency = np.geomspace(100, 1e11, 200)
    return noise.RingampNoise(frequency, np.full(200, density), coupling, offset, 20.0, 1e9)


def estimate(ringamp=None, **options):
    sides = ({"p": ONE, "n": ONE}, {"p": TWO, "n": TWO})
    return noise.estimate(*sides, ringamp or ring(), 300 - 273.15, shaped=False, **options)


def lock_at_vg1(variance, side):
    """In-band input variance of white lock error at VG1: |A - B/z|^2 / Cs^2."""
    a, b = side.total, side.integrate
    return variance * (FLAT * (a * a + b * b) - 2 * a * b * np.sin(0.2 * np.pi) / np.pi) / side.sample**2


def lock_at_vg2(variance, side, k_in):
    """In-band input variance of white lock error at VG2: |A - B/z|^2 |z - 1|^2 / (C12 k_in)^2."""
    a, b = side.total, side.integrate
    share = (FLAT * (2 * (a * a + b * b) + 2 * a * b) - 2 * (a + b) ** 2 * np.sin(0.2 * np.pi) / np.pi
             + a * b * np.sin(0.4 * np.pi) / np.pi)
    return variance * share / (side.sample * k_in) ** 2


def test_ktc_of_the_first_integrator_branches():
    expected = 2 * (2 * KT * ONE.branch + KT * ONE.parasitic) / ONE.sample**2 * FLAT
    assert estimate()["ktc_int1"] == approx(expected, rel=1e-6)


def test_ktc_of_the_second_integrator_branches():
    expected = 2 * (2 * KT * TWO.branch + KT * TWO.parasitic) / (TWO.sample * K_IN) ** 2 * DIFFERENCED
    assert estimate()["ktc_int2"] == approx(expected, rel=1e-4)


def test_ktc_of_the_common_mode_capacitors():
    parts = estimate()
    assert parts["ktc_cmfb_int1"] == approx(2 * 2 * KT * ONE.cmfb / ONE.sample**2 * FLAT, rel=1e-6)
    expected = 2 * 2 * KT * TWO.cmfb / (TWO.sample * K_IN) ** 2 * DIFFERENCED
    assert parts["ktc_cmfb_int2"] == approx(expected, rel=1e-4)


def test_phase2_share_scales_the_switched_capacitors_only():
    parts = estimate(phase2_share=0.0)
    assert parts["ktc_int1"] == approx(2 * KT * (ONE.branch + ONE.parasitic) / ONE.sample**2 * FLAT, rel=1e-6)
    assert parts["ktc_cmfb_int1"] == approx(2 * KT * ONE.cmfb / ONE.sample**2 * FLAT, rel=1e-6)
    assert noise.PHASE2_SHARE == 1.0


def test_ringamp_share_of_each_integrator():
    parts = estimate(ring(offset=LOCK))
    assert parts["ringamp_int1"] == approx(2 * lock_at_vg1(LOCK, ONE), rel=1e-4)
    assert parts["ringamp_int2"] == approx(2 * lock_at_vg2(LOCK, TWO, K_IN), rel=1e-3)
    assert parts["ktc_cc_int1"] == 0 and parts["ktc_cc_int2"] == 0


def test_coupling_ktc_share_of_each_integrator():
    parts = estimate(ring(coupling=COUPLED))
    assert parts["ktc_cc_int1"] == approx(2 * lock_at_vg1(COUPLED, ONE), rel=1e-4)
    assert parts["ktc_cc_int2"] == approx(2 * lock_at_vg2(COUPLED, TWO, K_IN), rel=1e-3)
    assert parts["ringamp_int1"] < 1e-6 * parts["ktc_cc_int1"]


def test_each_integrator_takes_its_own_ring_amplifier():
    parts = estimate((ring(offset=LOCK, coupling=COUPLED), ring(offset=3 * LOCK, coupling=5 * COUPLED)))
    assert parts["ringamp_int1"] == approx(2 * lock_at_vg1(LOCK, ONE), rel=1e-4)
    assert parts["ringamp_int2"] == approx(2 * lock_at_vg2(3 * LOCK, TWO, K_IN), rel=1e-3)
    assert parts["ktc_cc_int1"] == approx(2 * lock_at_vg1(COUPLED, ONE), rel=1e-4)
    assert parts["ktc_cc_int2"] == approx(2 * lock_at_vg2(5 * COUPLED, TWO, K_IN), rel=1e-3)


def test_estimate_needs_one_ring_amplifier_for_each_integrator():
    with pytest.raises(MeasurementError):
        estimate((ring(), ring(), ring()))


# the three terms of each integrator

def test_capacitor_term_of_each_integrator():
    groups = noise.grouped(estimate(ring(offset=LOCK, coupling=COUPLED)))
    first = 2 * (2 * KT * (ONE.branch + ONE.cmfb) + KT * ONE.parasitic) / ONE.sample**2 * FLAT
    second = 2 * (2 * KT * (TWO.branch + TWO.cmfb) + KT * TWO.parasitic) / (TWO.sample * K_IN) ** 2 * DIFFERENCED
    assert groups["capacitors_int1"] == approx(first, rel=1e-6)
    assert groups["capacitors_int2"] == approx(second, rel=1e-4)


def test_cc_term_of_each_integrator():
    groups = noise.grouped(estimate(ring(offset=LOCK, coupling=COUPLED)))
    assert groups["cc_int1"] == approx(2 * lock_at_vg1(COUPLED, ONE), rel=1e-4)
    assert groups["cc_int2"] == approx(2 * lock_at_vg2(COUPLED, TWO, K_IN), rel=1e-3)


def test_stage_one_term_of_each_integrator():
    groups = noise.grouped(estimate(ring(offset=LOCK, coupling=COUPLED)))
    assert groups["stage_one_int1"] == approx(2 * lock_at_vg1(LOCK, ONE), rel=1e-4)
    assert groups["stage_one_int2"] == approx(2 * lock_at_vg2(LOCK, TWO, K_IN), rel=1e-3)


def test_terms_add_up_to_the_estimate():
    parts = estimate(ring(offset=LOCK, coupling=COUPLED))
    groups = noise.grouped(parts)
    assert len(groups) == 6
    assert sum(groups.values()) == approx(sum(parts.values()), rel=1e-12)


def test_capacitor_terms_do_not_depend_on_the_ring_amplifier():
    quiet, loud = estimate(), estimate(ring(offset=LOCK, coupling=COUPLED))
    for name in ("ktc_int1", "ktc_cmfb_int1", "ktc_int2", "ktc_cmfb_int2"):
        assert loud[name] == quiet[name]


def test_weighting_by_the_signal_transfer(tmp_path):
    first, second = sides(tmp_path)
    co = noise.Coefficients.from_sides(first["p"], second["p"])
    frequency = np.linspace(0, noise.BAND, 20001)
    z = np.exp(2j * np.pi * frequency / noise.SAMPLE_RATE)
    h = co.k2 * co.k_in * z / ((z - co.rho) * (z - 1) + co.k1 * co.k2 * z)
    weight = np.trapezoid(np.abs(h / h[0]) ** 2, frequency) / noise.BAND

    quiet = ring()
    flat = noise.estimate(first, second, quiet, ROOM, shaped=False)
    shaped = noise.estimate(first, second, quiet, ROOM)
    assert 0.7 < weight < 0.95
    assert shaped["ktc_int1"] == approx(weight * flat["ktc_int1"], rel=1e-3)
    assert shaped["ktc_cmfb_int1"] == approx(weight * flat["ktc_cmfb_int1"], rel=1e-3)


def test_both_sides_add_as_uncorrelated(tmp_path):
    first, second = sides(tmp_path)
    parts = noise.estimate(first, second, ring(), ROOM, shaped=False)
    p = first["p"]
    one_side = (2 * noise.ktc_charge(p.branch, ROOM) + noise.ktc_charge(p.parasitic, ROOM)) / p.sample**2 / 5
    assert parts["ktc_int1"] == approx(2 * one_side, rel=1e-6)


# ring amplifier

def single_pole(corner):
    frequency = np.geomspace(100, 1e12, 400)
    return frequency, 1e-17 / (1 + (frequency / corner) ** 2)


def sampled_variance(frequency, density, interval=None):
    grid = np.linspace(0, noise.SAMPLE_RATE / 2, 2001)
    return np.trapezoid(noise.fold(grid, frequency, density, interval), grid)


def test_fold_keeps_the_variance_of_a_single_pole():
    corner = 200e6
    variance = sampled_variance(*single_pole(corner))
    assert variance == approx(1e-17 * np.pi / 2 * corner, rel=0.02)


@pytest.mark.parametrize("corner", [20e6, 200e6, 2e9])
def test_double_sampling_of_a_single_pole(corner):
    # the difference of two samples of a single pole T apart has variance 2 s^2 (1 - exp(-2 pi fc T))
    variance = 1e-17 * np.pi / 2 * corner
    expected = 2 * variance * (1 - np.exp(-2 * np.pi * corner * noise.CDS_INTERVAL))
    assert sampled_variance(*single_pole(corner), noise.CDS_INTERVAL) == approx(expected, rel=0.02)


def test_double_sampling_cancels_flicker():
    frequency = np.geomspace(100, 1e12, 400)
    flicker = 1e-10 / frequency / (1 + (frequency / 1e6) ** 2)
    f = noise.band_grid()
    kept = (np.trapezoid(noise.fold(f, frequency, flicker, noise.CDS_INTERVAL), f)
            / np.trapezoid(noise.fold(f, frequency, flicker), f))
    assert kept < 0.01


def test_fold_rejects_a_broken_spectrum():
    frequency = np.geomspace(100, 1e11, 50)
    with pytest.raises(MeasurementError):
        noise.fold(np.array([1e6]), frequency[::-1], np.ones(50))
    with pytest.raises(MeasurementError):
        noise.fold(np.array([1e6]), frequency, np.full(50, np.nan))


def ringamp_parts(tmp_path, text=RINGAMP):
    ringamp = noise.read_subckt("elerin_ringamp", netlist(tmp_path, text))
    return ringamp, noise.capacitors(ringamp, TYPICAL, 27)


def test_coupling_capacitor_and_stage_one(tmp_path):
    ringamp, caps = ringamp_parts(tmp_path)
    cc, gate = noise.coupling(ringamp, caps)
    assert cc == approx(cmim(33))
    assert gate == "a0"
    assert noise.stage_one_output(ringamp, gate) == "a1"


@pytest.mark.parametrize("old, new", [
    ("xcc vg a0 cap_cmim w=33u l=33u\n", ""),
    ("xcc vg a0", "xcd vg a0"),
    ("xcc vg a0", "xcc vx a0"),
    ("xcc vg a0", "xcc vg out"),
])
def test_missing_coupling_capacitor_raises(tmp_path, old, new):
    ringamp, caps = ringamp_parts(tmp_path, RINGAMP.replace(old, new))
    with pytest.raises(MeasurementError):
        noise.coupling(ringamp, caps)


def test_dc_coupled_stage_one_has_no_inverter_on_a0(tmp_path):
    coupled = RINGAMP.replace("a1 a0 vss", "a1 vg vss").replace("a1 a0 vdd", "a1 vg vdd")
    ringamp, caps = ringamp_parts(tmp_path, coupled)
    with pytest.raises(MeasurementError):
        noise.stage_one_output(ringamp, "a0")


def test_coupling_ktc_at_the_virtual_ground():
    # 0.3 pF with 0.1 pF of stage-one input at 300 K
    assert np.sqrt(noise.coupling_variance(0.3e-12, 0.1e-12, ROOM)) == approx(135.68e-6, rel=1e-4)
    assert np.sqrt(noise.coupling_variance(1.5e-12, 0.0, ROOM)) == approx(52.55e-6, rel=1e-3)


def test_ringamp_noise_refers_through_the_stage_one_gain_and_cc():
    frequency = np.geomspace(100, 1e11, 200)
    inoise = np.full(200, 5e-9)
    onoise = 20 * inoise / np.sqrt(1 + (frequency / 300e6) ** 2)
    cc, cg1 = 1.5e-12, 0.5e-12
    ring = noise.ringamp_noise(frequency, inoise, onoise, cc, cg1, 12e-15, ROOM)
    assert ring.gain == approx(20.0)
    assert ring.bandwidth == approx(np.pi / 2 * 300e6, rel=0.01)
    assert ring.density[0] == approx(25e-18 * (4 / 3) ** 2, rel=1e-6)
    assert ring.coupling == approx(KT * 2e-12 / 1.5e-12**2, rel=1e-9)
    assert ring.offset == approx(KT / 12e-15 / 400 * (4 / 3) ** 2, rel=1e-9)


def test_ringamp_lock_doubles_white_stage_one_noise():
    frequency = np.geomspace(100, 1e12, 400)
    ring = noise.RingampNoise(frequency, np.full(400, 1e-19), 0.0, 0.0, 20.0, 1e9)
    grid = np.linspace(0, noise.SAMPLE_RATE / 2, 2001)
    single = sampled_variance(frequency, ring.density)
    assert np.trapezoid(ring.sampled(grid), grid) == approx(2 * single, rel=0.02)


def test_ringamp_noise_rejects_no_gain():
    frequency = np.geomspace(100, 1e11, 200)
    with pytest.raises(MeasurementError):
        noise.ringamp_noise(frequency, np.full(200, 5e-9), np.full(200, 5e-9), 1.5e-12, 0.05e-12, 12e-15, ROOM)


def test_ringamp_noise_rejects_no_coupling_capacitor():
    frequency = np.geomspace(100, 1e11, 200)
    with pytest.raises(MeasurementError):
        noise.ringamp_noise(frequency, np.full(200, 5e-9), np.full(200, 1e-7), 0.0, 0.05e-12, 12e-15, ROOM)


# fine loop

def test_fine_loop_noise_bandwidth():
    assert noise.fine_loop_bandwidth(0.5, 0.5, 4e-3, 1e-12) == approx(250e6, rel=1e-12)
    with pytest.raises(MeasurementError):
        noise.fine_loop_bandwidth(0.5, 0.5, 0.0, 1e-12)
    with pytest.raises(MeasurementError):
        noise.fine_loop_bandwidth(1.5, 0.5, 4e-3, 1e-12)


def white_stage_one(density=2e-9, cc=1.5e-12, cg1=0.5e-12):
    frequency = np.geomspace(100, 1e12, 400)
    inoise = np.full(400, density)
    onoise = 20 * inoise / np.sqrt(1 + (frequency / 300e6) ** 2)
    return frequency, inoise, noise.ringamp_noise(frequency, inoise, onoise, cc, cg1, 12e-15, ROOM)


def double_sampled_pole(density, bandwidth):
    # a single pole of noise bandwidth B has correlation exp(-4 B tau)
    return 2 * density * bandwidth * (1 - np.exp(-4 * bandwidth * noise.CDS_INTERVAL))


def test_fine_loop_double_samples_stage_one_over_its_bandwidth():
    frequency, inoise, own = white_stage_one()
    fine = noise.fine_loop(own, frequency, inoise, 1.5e-12, 0.5e-12, 250e6)
    at_vg = 4e-18 * (4 / 3) ** 2
    assert sampled_variance(fine.frequency, fine.density, noise.CDS_INTERVAL) == approx(
        double_sampled_pole(at_vg, 250e6), rel=0.02)
    assert (fine.coupling, fine.offset) == (own.coupling, own.offset)


def test_fine_loop_term_at_the_first_integrator():
    frequency, inoise, own = white_stage_one()
    quiet = replace(own, coupling=0.0, offset=0.0)
    fine = noise.fine_loop(quiet, frequency, inoise, 1.5e-12, 0.5e-12, 250e6)
    variance = double_sampled_pole(4e-18 * (4 / 3) ** 2, 250e6)
    parts = estimate((fine, ring()))
    assert parts["ringamp_int1"] == approx(2 * lock_at_vg1(variance, ONE), rel=0.02)


def test_fine_loop_needs_a_bandwidth_and_a_spectrum():
    frequency, inoise, own = white_stage_one()
    with pytest.raises(MeasurementError):
        noise.fine_loop(own, frequency, inoise, 1.5e-12, 0.5e-12, 0.0)
    with pytest.raises(MeasurementError):
        noise.fine_loop(own, frequency, inoise[:-1], 1.5e-12, 0.5e-12, 250e6)


def test_closed_loop_takes_the_density_at_the_virtual_ground():
    frequency, _, own = white_stage_one()
    pole = 2 * 250e6 / np.pi
    closed = noise.closed_loop(own, frequency, np.sqrt(1e-17 / (1 + (frequency / pole) ** 2)))
    assert sampled_variance(closed.frequency, closed.density, noise.CDS_INTERVAL) == approx(
        double_sampled_pole(1e-17, 250e6), rel=0.02)
    with pytest.raises(MeasurementError):
        noise.closed_loop(own, frequency, np.zeros(len(frequency)))

