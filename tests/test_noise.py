import numpy as np
import pytest

from elerin import MeasurementError
from elerin import noise

TYPICAL = noise.CapModel(area=1.5e-15, perimeter=40e-18)
ROOM = 300 - 273.15

INT1 = """\
.subckt elerin_int1 inp inn fbp fbn outp outn vgp vgn vcm vcmx vdd vss
xcsp tp sbp cap_cmim w=17.27u l=17.27u   ; sampling
xcfbp tp fbbp cap_cmim w=17.27u
+ l=17.27u
xcap tp abp cap_cmim w=12.6u l=12.6u
xcip vgp outp cap_cmim w=27.33u l=27.33u
xrap vgp outp p2b p2 vbp vbn vdd vss elerin_ringamp
xcsn tn sbn cap_cmim w=17.27u l=17.27u
xcfbn tn fbbn cap_cmim w=17.27u l=17.27u
xcan tn abn cap_cmim w=12.6u l=12.6u
xcin vgn outn cap_cmim w=27.33u l=27.33u
xran vgn outn p2b p2 vbp vbn vdd vss elerin_ringamp
* wire load estimate
cw1 tp vss 20f
cw2 tn vss 20f
cw3 vgp vss 10f
cw4 vgn vss 10f
.ends elerin_int1
"""

INT2 = """\
.subckt elerin_int2 inp inn outp outn vcm vcmx vdd vss
xc12p tp c12bp cap_cmim w=16.28u l=16.28u
xcdp tp dbp cap_cmim w=21.75u l=21.75u
xcbp tp ebp cap_cmim w=14.78u l=14.78u
xcip vgp outp cap_cmim w=13.56u l=13.56u
xrap vgp outp p1b p1 vbp vbn vdd vss elerin_ringamp
xc12n tn c12bn cap_cmim w=16.28u l=16.28u
xcdn tn dbn cap_cmim w=21.75u l=21.75u
xcbn tn ebn cap_cmim w=14.78u l=14.78u
xcin vgn outn cap_cmim w=13.56u l=13.56u
xran vgn outn p1b p1 vbp vbn vdd vss elerin_ringamp
.ends elerin_int2
"""

RINGAMP = """\
.subckt elerin_ringamp vg out rst rstb vbp vbn vdd vss
xm1n a1 vg vss vss sg13_lv_nmos w=2u l=0.18u
xm1p a1 vg vdd vdd sg13_lv_pmos w=4u l=0.18u
xaz1n vg rst a1 vss sg13_lv_nmos w=1u l=0.13u
xcosp a1 in2p cap_cmim w=2.8u l=2.8u
xcosn a1 in2n cap_cmim w=2.8u l=2.8u
cw1 a1 vss 3f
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
    assert noise.ktc_voltage(1e-12, ROOM) == pytest.approx(64.36e-6, abs=0.01e-6)
    assert noise.ktc_charge(1e-12, ROOM) == pytest.approx(4.142e-33, rel=1e-3)


def test_spice_numbers():
    assert noise.spice_number("17.27u") == pytest.approx(17.27e-6)
    assert noise.spice_number("20f") == pytest.approx(20e-15)
    assert noise.spice_number("1.5E-15") == pytest.approx(1.5e-15)
    assert noise.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasurementError):
        noise.spice_number("17.27.u")


def test_cmim_capacitance():
    assert TYPICAL.capacitance(10, 10, 27) == pytest.approx(151.6e-15, rel=1e-9)
    assert TYPICAL.capacitance(17.27, 17.27, 27) == pytest.approx(450.1e-15, rel=1e-3)
    slow = noise.CapModel(area=1.1 * 1.5e-15, perimeter=40e-18, tc1=3.6e-6, tc2=2e-9)
    assert slow.capacitance(10, 10, 85) == pytest.approx(166.6e-15 * (1 + 3.6e-6 * 58 + 2e-9 * 58**2))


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
        assert model.area == pytest.approx(area)
        assert model.perimeter == pytest.approx(40e-18)
        assert model.tc1 == pytest.approx(3.6e-6)


def test_cap_model_needs_the_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(MeasurementError):
        noise.cap_model(header)


# netlist faults

def test_missing_capacitor_raises(tmp_path):
    with pytest.raises(MeasurementError, match="xcsp"):
        sides(tmp_path, int1=INT1.replace("xcsp tp sbp", "xcsq tp sbp"))


def test_missing_subcircuit_raises(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_subckt("elerin_int1", netlist(tmp_path, INT2))


@pytest.mark.parametrize("line", [
    "xcsp tp sbp cap_cmim w=17.27u l=abc",
    "xcsp tp sbp cap_cmim w=17.27u",
    "xcsp tp sbp cap_cmim w={wcs} l=17.27u",
    "xcsp tp cap_cmim w=17.27u l=17.27u",
    "xcsp tp sbp cap_cmim w=17.27u l=",
])
def test_garbled_capacitor_line_raises(tmp_path, line):
    int1 = INT1.replace("xcsp tp sbp cap_cmim w=17.27u l=17.27u   ; sampling", line)
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=int1)


def test_garbled_wire_load_raises(tmp_path):
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=INT1.replace("cw1 tp vss 20f", "cw1 tp vss twenty"))


def test_integrating_capacitor_off_the_ring_amplifier_raises(tmp_path):
    with pytest.raises(MeasurementError):
        sides(tmp_path, int1=INT1.replace("xcip vgp outp", "xcip vgx outp"))


def test_unterminated_subcircuit_raises(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_subckt("elerin_int1", netlist(tmp_path, INT1.replace(".ends elerin_int1", "")))


# sides and coefficients

def test_sides_collect_the_shared_top_plate(tmp_path):
    first, second = sides(tmp_path)
    p = first["p"]
    assert p.sample == pytest.approx(450.1e-15, rel=1e-3)
    assert p.integrate == pytest.approx(1124.8e-15, rel=1e-3)
    assert p.switched == pytest.approx((450.1 * 2 + 240.4 + 20) * 1e-15, rel=1e-3)
    assert p.parasitic == pytest.approx(10e-15)
    assert second["n"].damp == pytest.approx((713.4 - 330.9) * 1e-15, rel=2e-3)


def test_coefficients_and_signal_transfer(tmp_path):
    first, second = sides(tmp_path)
    co = noise.Coefficients.from_sides(first["p"], second["p"])
    assert co.k_in == pytest.approx(0.400, abs=2e-3)
    assert co.k1 == pytest.approx(co.k_in)
    assert co.rho == pytest.approx(0.42, abs=3e-3)
    assert co.k2 == pytest.approx(0.605, abs=3e-3)
    assert abs(noise.stf(0.0, co)) == pytest.approx(1.0, abs=1e-9)
    relative = 20 * np.log10(abs(noise.stf(10e6, co)) / abs(noise.stf(1e6, co)))
    assert relative == pytest.approx(-3.0, abs=0.1)


# band fraction and referral

def test_white_noise_at_vg1_keeps_one_fifth_in_band():
    f = noise.band_grid()
    one = noise.Side(sample=1.0, integrate=2.5, switched=3.0, parasitic=0.0)
    assert noise.inband(f, noise.white(1.0), noise.vg1_referral(f, one)) == pytest.approx(0.2, rel=1e-9)


def test_white_noise_at_vg2_is_first_differenced():
    f = noise.band_grid()
    two = noise.Side(sample=1.0, integrate=1.0, switched=1.0, parasitic=0.0)
    expected = 0.4 - 2 / np.pi * np.sin(0.2 * np.pi)
    assert noise.inband(f, noise.white(1.0), noise.vg2_referral(f, two, 1.0)) == pytest.approx(expected, rel=1e-4)


def test_vg1_referral_is_charge_over_cs():
    one = noise.Side(sample=0.45e-12, integrate=1.125e-12, switched=1.4e-12, parasitic=0.0)
    error = 1e-16 * abs(noise.vg1_referral(np.array([3e6]), one))[0]
    assert error == pytest.approx(222.2e-6, rel=1e-3)


def test_vg2_referral_is_first_difference_over_c12_k_in():
    two = noise.Side(sample=0.4e-12, integrate=0.278e-12, switched=1.4e-12, parasitic=0.0)
    quarter = noise.SAMPLE_RATE / 4
    error = 1e-16 * abs(noise.vg2_referral(np.array([quarter]), two, 0.4))[0]
    assert error == pytest.approx(np.sqrt(2) * 625e-6, rel=1e-9)


def test_ringamp_charge_keeps_the_previous_lock_on_ci():
    one = noise.Side(sample=0.45e-12, integrate=1.125e-12, switched=1.45e-12, parasitic=0.015e-12)
    dc, nyquist = noise.ringamp_charge(np.array([0.0, noise.SAMPLE_RATE / 2]), one)
    assert abs(dc) == pytest.approx(1.465e-12)
    assert abs(nyquist) == pytest.approx(1.465e-12 + 2 * 1.125e-12)


def test_both_sides_add_as_uncorrelated(tmp_path):
    first, second = sides(tmp_path)
    frequency = np.geomspace(100, 1e11, 200)
    quiet = noise.RingampNoise(frequency, np.full(200, 1e-40), 0.0, 20.0, 1e9)
    parts = noise.estimate(first, second, quiet, ROOM, shaped=False)
    p = first["p"]
    one_side = (2 * noise.ktc_charge(p.switched, ROOM) + noise.ktc_charge(p.parasitic, ROOM)) / p.sample**2 / 5
    assert parts["ktc_int1"] == pytest.approx(2 * one_side, rel=1e-6)


# ring amplifier

def test_fold_keeps_the_variance_of_a_single_pole():
    corner = 200e6
    frequency = np.geomspace(100, 1e12, 400)
    density = 1e-17 / (1 + (frequency / corner) ** 2)
    grid = np.linspace(0, noise.SAMPLE_RATE / 2, 2001)
    variance = np.trapezoid(noise.fold(grid, frequency, density), grid)
    assert variance == pytest.approx(1e-17 * np.pi / 2 * corner, rel=0.02)


def test_fold_rejects_a_broken_spectrum():
    frequency = np.geomspace(100, 1e11, 50)
    with pytest.raises(MeasurementError):
        noise.fold(np.array([1e6]), frequency[::-1], np.ones(50))
    with pytest.raises(MeasurementError):
        noise.fold(np.array([1e6]), frequency, np.full(50, np.nan))


def test_stage_one_output(tmp_path):
    ringamp = noise.read_subckt("elerin_ringamp", netlist(tmp_path, RINGAMP))
    assert noise.stage_one_output(ringamp) == "a1"


def test_ac_coupled_stage_one_raises(tmp_path):
    coupled = RINGAMP.replace("a1 vg vss", "a1 g1 vss").replace("a1 vg vdd", "a1 g1 vdd")
    ringamp = noise.read_subckt("elerin_ringamp", netlist(tmp_path, coupled))
    with pytest.raises(MeasurementError):
        noise.stage_one_output(ringamp)


def test_ringamp_noise_refers_by_the_stage_one_gain():
    frequency = np.geomspace(100, 1e11, 200)
    inoise = np.full(200, 5e-9)
    onoise = 20 * inoise / np.sqrt(1 + (frequency / 300e6) ** 2)
    ring = noise.ringamp_noise(frequency, inoise, onoise, 27e-15, 12e-15, ROOM)
    assert ring.gain == pytest.approx(20.0)
    assert ring.bandwidth == pytest.approx(np.pi / 2 * 300e6, rel=0.01)
    reset = (noise.ktc_voltage(27e-15, ROOM) ** 2 + noise.ktc_voltage(12e-15, ROOM) ** 2) / 400
    assert ring.reset == pytest.approx(reset)
    assert ring.density[0] == pytest.approx(25e-18, rel=1e-6)


def test_ringamp_noise_rejects_no_gain():
    frequency = np.geomspace(100, 1e11, 200)
    with pytest.raises(MeasurementError):
        noise.ringamp_noise(frequency, np.full(200, 5e-9), np.full(200, 5e-9), 27e-15, 12e-15, ROOM)
