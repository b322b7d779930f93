"""Wake hop tests: bands moved and the FINE that the rest leaves"""

import pytest

import params as p
from logic import LoopFilter, Standby

FINE_MAX = 63


def counted(error, done=True):
    """What the count gives on its last edge, or on any other edge when not done."""
    return dict(counted=done, hop_down=False, hop_up=False, hop_again=False, hop_done=False, step_follows=False,
                error=error, count_done=done)


def wake_hop(integral, g, error, band_step, band=64, fine_max=FINE_MAX, limit=200, steps=None):
    """Run HOP from a counted error; return the band, the rest's FINE level, the HOP edges and the counts.

    steps(b) is the true step from band b to b + 1, band_step unless given. A second count
    reads the error that the true steps leave.
    """
    true_step = steps or (lambda _: band_step)
    filter_ = LoopFilter(fine_max)
    filter_.integral = integral
    standby = Standby(fine_max)
    standby.commit(False, True, False, False, 0, False, counted(0, done=False), band_step)
    standby.commit(False, False, False, False, 0, False, counted(error), band_step)
    truth, counts = error, 1
    for edges in range(1, limit + 1):
        out = standby.evaluate(False, 0, False, band, band_step, filter_, g)
        if out["hop_done"]:
            level, _ = filter_.rounded(integral - standby.error_rest, g)
            print(f"band {band}, rest {standby.error_rest}, FINE {level}, {edges} edges, {counts} counts")
            return band, level, edges, counts
        if out["hop_up"]:
            truth += true_step(band)
            band += 1
        elif out["hop_down"]:
            band -= 1
            truth -= true_step(band)
        standby.commit(False, out["hop_again"], out["hop_again"], False, 0, False, out, band_step)
        if out["hop_again"]:
            counts += 1
            standby.commit(False, False, False, False, 0, False, counted(truth), band_step)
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
    band, level, edges, counts = wake_hop(12881, 18048, -20586, 8505, band=76)
    assert (band, level) == (79, 34)
    assert (edges, counts) == (5, 2)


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
    assert wake_hop(60 * 1024, 4096, -20 * 1024, 0)[1:] == (80, 1, 1)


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


# Band table with a carry step of 1.44 band steps: 34 fine LSB a step, 49 from band 31 to 32
def carry_table(carry_lsb=49):
    return lambda band: (carry_lsb if band == 31 else 34) * 1024


def former_hop(integral, g, error, band_step, band, fine_max=127):
    """The rule before the second count: hop while the estimated rest leaves FINE within 16 LSB of an end."""
    filter_ = LoopFilter(fine_max)
    direction = 1 if error < 0 else -1
    while True:
        level, _ = filter_.rounded(integral - error, g)
        if not (level > fine_max - 16 if direction > 0 else level < 16):
            return band
        band, error = band + direction, error + direction * band_step


def test_hop_up_across_the_carry_stops_on_the_band_needed():
    """Band 29 at FINE 71 needs FINE 222 after the drift: three true steps leave 105, three estimated ones 120."""
    args = (71 * 1024, 4096, -151 * 1024, 34 * 1024)
    assert former_hop(*args, band=29) == 33
    band, level, edges, counts = wake_hop(*args, band=29, fine_max=127, steps=carry_table())
    assert (band, level, counts) == (32, 105, 2)
    assert edges == 5


def test_hop_down_across_the_carry_stops_on_the_band_needed():
    """Band 34 at FINE 80 needs FINE -93: three true steps leave 24, three estimated ones 9."""
    args = (80 * 1024, 4096, 173 * 1024, 34 * 1024)
    assert former_hop(*args, band=34) == 30
    band, level, _, counts = wake_hop(*args, band=34, fine_max=127, steps=carry_table())
    assert (band, level, counts) == (31, 24, 2)


def test_carry_in_the_first_step_is_read_by_the_second_count():
    """From band 31 the wide step comes first; the second count at band 33 asks for the third step."""
    band, level, _, counts = wake_hop(60 * 1024, 4096, -140 * 1024, 34 * 1024, band=31, fine_max=127,
                                      steps=carry_table())
    assert (band, level, counts) == (34, 83, 2)


def test_one_step_takes_no_second_count():
    assert wake_hop(100 * 1024, 4096, -30 * 1024, 34 * 1024, band=29, fine_max=127, steps=carry_table()) == \
        (30, 96, 2, 1)
    assert wake_hop(60 * 1024, 4096, -20 * 1024, 34 * 1024, band=29, fine_max=127)[2:] == (1, 1)


def test_second_count_never_turns_back():
    """A carry step of five band steps puts the rest past the lower margin after an upward hop."""
    band, level, _, counts = wake_hop(71 * 1024, 4096, -151 * 1024, 34 * 1024, band=29, fine_max=127,
                                      steps=carry_table(170))
    assert (band, level, counts) == (32, -16, 2)
