# Shared-library ngspice tests

from pathlib import Path

import numpy as np
import pytest

from kaybandpass.ngspice import DEFAULT_LIBRARY, NgSpice, NgSpiceError

pytestmark = pytest.mark.skipif(not Path(DEFAULT_LIBRARY).exists(), reason="libngspice is not installed")

RC_DECK = """RC low-pass for the shared library
.param rload=1k
V1 in 0 PULSE(0 1 0 1p 1p 1 2) AC 1
R1 in out {rload}
C1 out 0 1n
.end
"""


@pytest.fixture(scope="module")
def spice():
    session = NgSpice()
    session.load(RC_DECK)
    return session


def corner_frequency(frequency, response):
    return np.interp(3.0103, -20 * np.log10(np.abs(response)), frequency)


def test_transient_matches_rc(spice):
    plot = spice.run("tran 10n 5u")
    time = spice.vector("time")
    output = spice.vector("v(out)")
    print(f"plot {plot}: {time.size} points")
    assert np.max(np.abs(output - (1 - np.exp(-time / 1e-6)))) < 0.01


def test_ac_after_alterparam(spice):
    corners = []
    for resistance in (1e3, 2e3):
        spice.alter(rload=resistance)
        spice.run("ac dec 200 1k 10meg")
        response = spice.vector("v(out)")
        assert np.iscomplexobj(response)
        corners.append(corner_frequency(spice.vector("frequency").real, response))
        print(f"R = {resistance:.0f} ohm: corner {corners[-1]:.1f} Hz")
    assert corners[0] == pytest.approx(1 / (2 * np.pi * 1e-6), rel=0.01)
    assert corners[1] == pytest.approx(corners[0] / 2, rel=0.01)


def test_vectors_of_older_plot(spice):
    plot = spice.run("tran 10n 1u")
    spice.run("ac lin 11 1k 1meg")
    assert "out" in spice.vector_names(plot)
    assert spice.vector("v(out)", plot=plot).dtype == float


def test_missing_vector_fails(spice):
    spice.run("tran 10n 1u")
    with pytest.raises(NgSpiceError):
        spice.vector("v(nowhere)")


def test_bad_command_fails(spice):
    with pytest.raises(NgSpiceError):
        spice.run("tran 10n")


def test_failed_simulation_fails(spice):
    spice.load("Voltage source loop\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.end\n")
    with pytest.raises(NgSpiceError):
        spice.run("op")
    spice.load(RC_DECK)
    spice.run("tran 10n 1u")


def test_bad_deck_fails(spice):
    with pytest.raises(NgSpiceError):
        spice.load("Unknown model\nM1 d g 0 0 nomodel w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.end\n")
    spice.load(RC_DECK)
