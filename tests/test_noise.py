import math
import os

import pytest

from taycell import noise

K = 1.380649e-23
Q = 1.602176634e-19
EPS0 = 8.8541878128e-12

PLAIN = noise.Flicker("nfet_test", noia=1e41, noib=0.0, noic=0.0, ef=1.0, toxe=1e-8, epsrox=3.9)


def single(flicker=PLAIN, gm=100e-6, units=1, weight=1.0):
    return noise.Group("one", flicker, gm, 10.0, 2.0, units, 0.1, weight)


# one device

def test_thermal_density_of_one_device():
    # 4kT gamma / gm at 27 C with gamma 2/3 and gm of 100 uS: 1.105e-16 V^2/Hz, 10.5 nV/rtHz
    expected = 4 * K * 300.15 * (2 / 3) / 100e-6
    assert noise.thermal(100e-6, 27) == pytest.approx(expected, rel=1e-12)
    assert math.sqrt(expected) == pytest.approx(10.51e-9, rel=1e-3)


def test_thermal_density_falls_with_gm_and_rises_with_temperature():
    assert noise.thermal(200e-6, 27) == pytest.approx(noise.thermal(100e-6, 27) / 2)
    assert noise.thermal(100e-6, 125) / noise.thermal(100e-6, 27) == pytest.approx(398.15 / 300.15)


def test_flicker_coefficient_of_one_device():
    cox = 3.9 * EPS0 / 1e-8
    expected = Q ** 2 * K * 300.15 * 1e41 / (1e10 * cox ** 2 * 10e-6 * 2e-6)
    assert noise.flicker_coefficient(PLAIN, 10, 2, 1, 0.1, 27) == pytest.approx(expected, rel=1e-12)


def test_flicker_counts_the_carrier_terms_at_half_the_saturation_charge():
    flicker = noise.Flicker("pfet_test", noia=3e40, noib=8.53e24, noic=8.4e7, ef=0.88, toxe=1.175e-8, epsrox=3.9)
    cox = 3.9 * EPS0 / 1.175e-8
    carriers = cox * 0.2 / (2 * Q)
    traps = 3e40 + 8.53e24 * carriers + 8.4e7 * carriers ** 2
    expected = Q ** 2 * K * 300.15 * traps / (1e10 * cox ** 2 * 8e-6 * 6e-6)
    assert noise.flicker_coefficient(flicker, 8, 6, 1, 0.2, 27) == pytest.approx(expected, rel=1e-12)


def test_units_in_parallel_divide_the_flicker_noise():
    one = noise.flicker_coefficient(PLAIN, 10, 2, 1, 0.1, 27)
    assert noise.flicker_coefficient(PLAIN, 10, 2, 8, 0.1, 27) == pytest.approx(one / 8)


def test_density_of_one_device_is_thermal_and_flicker_at_the_frequency():
    coefficient = noise.flicker_coefficient(PLAIN, 10, 2, 1, 0.1, 27)
    expected = noise.thermal(100e-6, 27) + coefficient / 1e3
    assert noise.density([single()], 1e3, 27) == pytest.approx(expected, rel=1e-12)
    assert noise.density([single(weight=2.5)], 1e3, 27) == pytest.approx(2.5 * expected, rel=1e-12)


def test_density_adds_groups():
    other = noise.Group("two", PLAIN, 40e-6, 8.0, 6.0, 4, 0.2, 0.3)
    both = noise.density([single(), other], 100.0, 27)
    assert both == pytest.approx(noise.density([single()], 100.0, 27) + noise.density([other], 100.0, 27))


@pytest.mark.parametrize("ef", [1.0, 0.89, 1.1])
def test_integral_matches_a_fine_sum_of_the_density(ef):
    flicker = noise.Flicker("nfet_test", 1e41, 0.0, 0.0, ef, 1e-8, 3.9)
    group = single(flicker)
    steps = 20000
    edges = [10 ** (3.30103 * step / steps) for step in range(steps + 1)]
    total = sum((high - low) * noise.density([group], math.sqrt(low * high), 27) for low, high in zip(edges, edges[1:]))
    assert noise.integrated([group], 1.0, edges[-1], 27) == pytest.approx(total, rel=1e-6)


def test_pure_flicker_of_slope_one_integrates_to_a_logarithm():
    group = single()
    white = noise.thermal(100e-6, 27) * (2000 - 1)
    coefficient = noise.flicker_coefficient(PLAIN, 10, 2, 1, 0.1, 27)
    assert noise.integrated([group], 1, 2000, 27) == pytest.approx(white + coefficient * math.log(2000), rel=1e-12)


# refusals

def test_a_band_that_does_not_rise_from_above_zero_fails():
    for low, high in ((0, 2000), (2000, 1), (5, 5), (-1, 10)):
        with pytest.raises(noise.NoiseError, match="band"):
            noise.integrated([single()], low, high, 27)


def test_a_missing_or_negative_gm_fails():
    for gm in (0.0, -1e-6, float("nan")):
        with pytest.raises(noise.NoiseError, match="not a positive transconductance"):
            noise.thermal(gm, 27)


def test_a_zero_size_or_saturation_voltage_fails():
    for args in ((0, 2, 1, 0.1), (10, 0, 1, 0.1), (10, 2, 0, 0.1), (10, 2, 1, 0.0), (10, 2, 1, float("nan"))):
        with pytest.raises(noise.NoiseError, match="must be positive"):
            noise.flicker_coefficient(PLAIN, *args, 27)


# the kit's parameters

def test_flicker_parameters_of_the_named_subcircuit(cases):
    found = noise.read_flicker(cases / "noise_models" / "good.spice", "nfet_test")
    assert found == noise.Flicker("nfet_test", 2.6e41, 8.53e24, 8.4e7, 0.89, 1.16e-8, 3.9)
    other = noise.read_flicker(cases / "noise_models" / "good.spice", "nfet_other")
    assert other.noia == 9e41 and other.toxe == 2e-8


@pytest.mark.parametrize("case, message", [
    ("bins_differ", r"ef = 0.89 in test_model.1 but 0.9 in test_model.2"),
    ("no_noib", r"model test_model.2 of nfet_test gives no noib"),
    ("expression", r"noia = \{2.6E41\*sw_noia\}, not a number"),
    ("fnoimod0", r"fnoimod = 0"),
    ("no_ends", r"has no .ends"),
    ("no_cards", r"holds no model card"),
])
def test_broken_model_files_fail(cases, case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_flicker(cases / "noise_models" / f"{case}.spice", "nfet_test")


def test_a_device_the_file_lacks_fails(cases):
    with pytest.raises(noise.NoiseError, match="no subcircuit sky130_fd_pr__nokit"):
        noise.read_flicker(cases / "noise_models" / "good.spice", "nokit")


def test_a_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_flicker(tmp_path / "missing.spice", "nfet_test")
    latin = tmp_path / "latin1.spice"
    latin.write_bytes("* r\xe9sistance\n".encode("latin-1"))
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_flicker(latin, "nfet_test")


def test_the_kit_uses_the_unified_flicker_model_for_both_devices():
    nfet = noise.kit_flicker(os.environ["PDK_ROOT"], "nfet_g5v0d10v5")
    pfet = noise.kit_flicker(os.environ["PDK_ROOT"], "pfet_g5v0d10v5")
    assert (nfet.noia, nfet.noib, nfet.noic, nfet.ef) == (2.6e41, 0.0, 0.0, 0.89)
    assert (pfet.noia, pfet.noib, pfet.noic, pfet.ef) == (3e40, 8.53e24, 8.4e7, 0.88)
