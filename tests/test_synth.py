import numpy as np
import pytest

from kanfilt import synth


def test_reproduces_orthonormal_realisation():
    a, b, c, d = synth.orthonormal(*synth.BUTTERWORTH)
    expected = [[0, 0.7071, 0], [-0.7071, 0, 1.2247], [0, -1.2247, -2.0]]
    assert np.allclose(a, expected, atol=1e-4)
    assert np.allclose(b, [0, 0, 2.000], atol=1e-4)
    assert np.allclose(c, [0.2887, 0, 0], atol=1e-4)
    assert d == 0


def test_second_order_butterworth_by_hand():
    # companion form has a Gramian of 1/(2 sqrt 2) times the identity, so the
    # realisation keeps A and scales b up and c down by 2^(3/4)
    a, b, c, _ = synth.orthonormal([1.0], [1.0, np.sqrt(2), 1.0], order=2)
    assert np.allclose(a, [[0, 1], [-1, -np.sqrt(2)]], atol=1e-9)
    assert np.allclose(b, [0, 2 ** 0.75], atol=1e-9)
    assert np.allclose(c, [2 ** -0.75, 0], atol=1e-9)


def test_response_is_unchanged():
    a, b, c, _ = synth.orthonormal(*synth.BUTTERWORTH)
    s = 1j * np.array([0.0, 0.5, 1.0, 3.0])
    expected = 0.5 / (s ** 3 + 2 * s ** 2 + 2 * s + 1)
    assert np.allclose(synth.transfer(a, b, c, s), expected, rtol=1e-9)


def test_sensitivity_identity_holds():
    a, b, c, _ = synth.orthonormal(*synth.BUTTERWORTH)
    assert synth.check_sensitivity(a, b, c) < 1e-6


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_sensitivity_check_catches_wrong_noise_gains(monkeypatch, scale):
    a, b, c, _ = synth.orthonormal(*synth.BUTTERWORTH)
    exact = synth.noise_gains
    monkeypatch.setattr(synth, "noise_gains", lambda *args: scale * exact(*args))
    with pytest.raises(synth.SynthesisError):
        synth.check_sensitivity(a, b, c)


def test_capacitor_ratios_and_weights():
    result = synth.design()
    assert np.allclose(result["weights"], [1.25, 0.75, 0.25], atol=1e-4)
    assert np.allclose(result["sums"], [0.7071, 1.9319, 5.2247], atol=1e-4)
    assert np.allclose(result["ratios"], [0.858, 1.099, 1.043], atol=2e-3)


def test_cell_fingers_realise_the_coefficients():
    result = synth.design()
    assert result["fingers"] == {"g12": 6, "g21": 8, "g23": 14, "g32": 13, "g33": 21, "gb3": 21}
    assert result["coefficient_error"] < 0.01


@pytest.mark.parametrize("denominator", [[1, -2, 2, 1], [1, 2, -2, 1], [1, 2, 1], [1, 2, 2, 2, 1],
                                         [1, 2, float("nan"), 1], [0, 0, 0, 0]])
def test_garbled_polynomial_fails(denominator):
    with pytest.raises(synth.SynthesisError):
        synth.design([0.5], denominator)


def test_command_line_reports_failure(capsys):
    assert synth.main(["--denominator", "1,-2,2,1"]) == 1
    assert "not Hurwitz" in capsys.readouterr().err
    assert synth.main([]) == 0
    assert "0.2887" in capsys.readouterr().out


@pytest.mark.parametrize("row, column, factor", [(0, 1, 2.0), (2, 2, -1.0)])
def test_realisation_check_catches_a_wrong_coefficient(row, column, factor):
    a, b, c, d = synth.orthonormal(*synth.BUTTERWORTH)
    assert synth.check_realisation(a, b, c, d, *synth.BUTTERWORTH) < 1e-9
    a[row, column] *= factor
    with pytest.raises(synth.SynthesisError):
        synth.check_realisation(a, b, c, d, *synth.BUTTERWORTH)
