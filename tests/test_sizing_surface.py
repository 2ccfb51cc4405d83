import numpy as np
import pytest

from sizing.design import FACTORS, face_centred, point_kind, to_coded, to_physical
from sizing.surface import fit, predict, term_names, terms


# DESIGN
def test_design_has_twenty_five_distinct_points():
    design = face_centred()
    assert design.shape == (25, 4)
    assert len({tuple(point) for point in design}) == 25


def test_design_parts():
    design = face_centred()
    kinds = [point_kind(point) for point in design]
    assert kinds.count("factorial") == 16
    assert kinds.count("axial") == 8
    assert kinds.count("centre") == 1
    factorial = design[[kind == "factorial" for kind in kinds]]
    assert np.all(np.abs(factorial) == 1)
    axial = design[[kind == "axial" for kind in kinds]]
    assert np.all(np.sort(np.abs(axial), axis=1) == [0, 0, 0, 1])
    assert sorted(map(tuple, axial)) == sorted(map(tuple, np.vstack([np.eye(4), -np.eye(4)])))


def test_coding_round_trip_and_ranges():
    assert np.allclose(to_physical([-1, -1, -1, -1]), [f.low for f in FACTORS])
    assert np.allclose(to_physical([1, 1, 1, 1]), [f.high for f in FACTORS])
    assert np.allclose(to_physical([0, 0, 0, 0]), [5.0, 8.0, 1.0, 175.0])
    point = np.array([3.2, 7.1, 0.8, 199.0])
    assert np.allclose(to_physical(to_coded(point)), point)


# QUADRATIC FITS
def known_coefficients(seed):
    # Magnitudes of 0.2 to 1 with random signs, so a factor of 2 or a swapped
    # sign moves a coefficient by at least 0.2.
    generator = np.random.default_rng(seed)
    return generator.uniform(0.2, 1.0, 15) * generator.choice([-1.0, 1.0], 15)


def test_term_order():
    names = term_names()
    assert names[:5] == ["1", "wn", "wp", "cpump", "tclk"]
    assert names[5:9] == ["wn^2", "wp^2", "cpump^2", "tclk^2"]
    assert names[9] == "wn*wp" and names[-1] == "cpump*tclk"
    row = terms([0.5, -2.0, 3.0, 0.1])[0]
    assert row[9] == pytest.approx(-1.0) and row[-1] == pytest.approx(0.3)
    assert row[6] == pytest.approx(4.0)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_exact_recovery(seed):
    coefficients = known_coefficients(seed)
    design = face_centred()
    values = terms(design) @ coefficients
    result = fit(design, values)
    assert np.max(np.abs(result.coefficients - coefficients)) < 1e-9
    assert result.rms < 1e-9


def test_recovery_with_noise():
    # 10 mV of noise on 25 runs leaves every coefficient within 0.02.
    coefficients = known_coefficients(7)
    design = face_centred()
    noise = np.random.default_rng(11).normal(0.0, 0.01, len(design))
    result = fit(design, terms(design) @ coefficients + noise)
    error = np.abs(result.coefficients - coefficients)
    assert np.max(error) < 0.02
    assert 0.002 < result.rms < 0.02


def test_recovery_catches_a_doubled_or_flipped_coefficient():
    coefficients = known_coefficients(5)
    design = face_centred()
    for change in (2.0, -1.0):
        wrong = coefficients.copy()
        wrong[6] *= change
        result = fit(design, terms(design) @ wrong)
        assert abs(result.coefficients[6] - coefficients[6]) > 0.1


def test_prediction_matches_the_surface():
    coefficients = known_coefficients(3)
    point = np.array([0.3, -0.7, 0.1, 0.9])
    assert predict(coefficients, point) == pytest.approx(float(terms(point)[0] @ coefficients))


def test_fit_rejects_short_or_garbled_input():
    design = face_centred()
    values = terms(design) @ known_coefficients(1)
    with pytest.raises(ValueError, match="cannot fit"):
        fit(design[:14], values[:14])
    with pytest.raises(ValueError, match="design points but"):
        fit(design, values[:20])
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="not a finite"):
        fit(design, garbled)
    factorial = design[:16]
    with pytest.raises(ValueError, match="fix only"):
        fit(factorial, values[:16])
