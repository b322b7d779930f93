"""Wake hop tests: bands moved and the FINE that the rest leaves"""

import pytest

import params as p
from logic import LoopFilter, Standby

FINE_MAX = 63


def wake_hop(integral, g, error, band_step, band=64, fine_max=FINE_MAX, limit=200):
    """Run HOP from a counted error; return the band, the rest's FINE level and the edges taken."""
    filter_ = LoopFilter(fine_max)
    filter_.integral = integral
    standby = Standby(fine_max)
    standby.hopping, standby.error_rest = True, error
    for edges in range(1, limit + 1):
        _, down, up, done, _, _ = standby.evaluate(False, 0, False, band, band_step, filter_, g)
        if done:
            level, _ = filter_.rounded(integral - standby.error_rest, g)
            print(f"band {band}, rest {standby.error_rest}, FINE {level}, {edges} edges")
            return band, level, edges
        band += int(up) - int(down)
        standby.commit(False, False, False, 0, False, False, down, up, done, 0, band_step, False)
    raise AssertionError(f"HOP still running after {limit} edges")


def nearest_band(integral, g, error, band_step, band=64):
    """The former rule: hop until the rest lies within half a band step."""
    while abs(error) > band_step >> 1:
        step = 1 if error < 0 else -1
        band, error = band + step, error + step * band_step
    return band, LoopFilter(FINE_MAX).rounded(integral - error, g)[0]


# Cases of the measured corners that the former rule left out of range
def test_tt_fcw12_hops_three_bands():
    """tt, 25 to 45 C: woke at band 76, FINE 55, and the count read err -20586."""
    assert nearest_band(12881, 18048, -20586, 8505, band=76) == (78, 71)
    band, level, edges = wake_hop(12881, 18048, -20586, 8505, band=76)
    assert (band, level) == (79, 34)
    assert edges == 4


def test_ss_fcw14_stays_on_its_band():
    """ss, 100 to 80 C: woke at band 112, FINE 56, and the count read err +17736."""
    assert nearest_band(30923, 7714, 17736, 19253, band=112) == (111, 60)
    assert wake_hop(30923, 7714, 17736, 19253, band=112)[:2] == (112, 24)


# Margins at both ends
def test_rest_inside_the_margins_does_not_hop():
    """An error beyond half a band step hops no band while its rest leaves FINE between the margins."""
    g = 4096
    assert wake_hop(32 * 1024, g, -20 * 1024, 30 * 1024)[:2] == (64, 52)
    assert wake_hop(32 * 1024, g, 20 * 1024, 30 * 1024)[:2] == (64, 12)


@pytest.mark.parametrize("error_lsb, band, level", [(-24, 65, 26), (-56, 66, 28), (25, 63, 37), (56, 62, 36)])
def test_hop_direction_follows_the_error(error_lsb, band, level):
    """At G 64 LSB per UI one fine LSB is 1024; the band step is 30 LSB and I sits at FINE 32."""
    assert wake_hop(32 * 1024, 4096, error_lsb * 1024, 30 * 1024)[:2] == (band, level)


def test_margin_is_eight_lsb():
    g, step = 4096, 30 * 1024
    assert wake_hop(40 * 1024, g, -15 * 1024, step)[:2] == (64, 55)
    assert wake_hop(40 * 1024, g, -16 * 1024, step)[:2] == (65, 26)
    assert wake_hop(20 * 1024, g, 12 * 1024, step)[:2] == (64, 8)
    assert wake_hop(20 * 1024, g, 13 * 1024, step)[:2] == (63, 37)


# Guard against hopping back
@pytest.mark.parametrize("integral_lsb, error_lsb, band, level", [(58, -1, 65, 7), (5, 1, 63, 56)])
def test_band_step_wider_than_the_window_ends_hop(integral_lsb, error_lsb, band, level):
    """A band step of 52 LSB is wider than the 47 LSB between the margins, so no band suits."""
    assert wake_hop(integral_lsb * 1024, 4096, error_lsb * 1024, 52 * 1024)[:2] == (band, level)


def test_band_limits_end_hop():
    assert wake_hop(60 * 1024, 4096, -200 * 1024, 30 * 1024, band=p.BAND_MAX)[:2] == (p.BAND_MAX, 260)
    assert wake_hop(2 * 1024, 4096, 200 * 1024, 30 * 1024, band=0)[:2] == (0, -198)


def test_zero_band_step_moves_only_the_integral():
    assert wake_hop(60 * 1024, 4096, -20 * 1024, 0)[:3] == (64, 80, 1)


def test_fine_bits_sets_the_upper_margin():
    """The margin is an eighth of the range: FINE 111 is the upper limit for 7 bits, FINE 223 for 8."""
    g = 4096
    assert wake_hop(100 * 1024, g, -11 * 1024, 30 * 1024, fine_max=127)[:2] == (64, 111)
    assert wake_hop(100 * 1024, g, -12 * 1024, 30 * 1024, fine_max=127)[:2] == (65, 82)
    assert wake_hop(200 * 1024, g, -23 * 1024, 30 * 1024, fine_max=255)[:2] == (64, 223)
    assert wake_hop(200 * 1024, g, -24 * 1024, 30 * 1024, fine_max=255)[:2] == (65, 194)


def test_fine_bits_sets_the_lower_margin():
    """FINE 16 is the lower limit for 7 bits, and a rest below it hops down."""
    g = 4096
    assert wake_hop(30 * 1024, g, 14 * 1024, 30 * 1024, fine_max=127)[:2] == (64, 16)
    assert wake_hop(30 * 1024, g, 15 * 1024, 30 * 1024, fine_max=127)[:2] == (63, 45)
