"""Start-up post script"""

import math
import re

import numpy as np
import pytest

from benches import startup as post
from comseg import spectrum

import posts
import spice

LO = post.LO_HZ
PERIOD = post.PERIOD
OMEGA = 2 * math.pi * LO
FULL = 0.53e-3
PHASE = 0.7
RUN = 40 * PERIOD
EDGE = 4 * PERIOD + 8e-12
EN_RISE = 40e-12
FEEDTHROUGH = 1e-6


def step(delay):
    return lambda x: np.where(x >= delay, FULL, FEEDTHROUGH)


def exponential(delay, tau):
    return lambda x: np.where(x >= delay, FULL * (1 - np.exp(-np.maximum(x - delay, 0) / tau)), FEEDTHROUGH)


def ringing(tau, ring):
    return lambda x: np.where(x >= 0, FULL * (1 - np.exp(-np.maximum(x, 0) / tau) * np.cos(2 * math.pi * x / ring)),
                              FEEDTHROUGH)


def bumps(*shapes):
    """A 0.2 to 1.2 ns turn-on followed by raised-cosine bumps of the given height, centre and width."""
    def amplitude(x):
        rise = np.clip((x - 0.2e-9) / 1e-9, 0, 1)
        value = FULL * (3 * rise ** 2 - 2 * rise ** 3)
        for height, centre, width in shapes:
            inside = np.abs(x - centre) < width / 2
            value = value + np.where(inside, FULL * height * (1 + np.cos(2 * math.pi * (x - centre) / width)) / 2, 0)
        return np.maximum(value, FEEDTHROUGH)
    return amplitude


def signal(amplitude, time):
    """iout with the given envelope about EDGE, a DC part and a second harmonic."""
    phase = OMEGA * time
    return amplitude(time - EDGE) * np.cos(phase + PHASE) + 0.3e-3 + 0.1e-3 * np.cos(2 * phase + 0.4)


def enable(time, edges=(EDGE,), swing=1.8):
    """EN with linear edges through half its swing at the given instants, rising first.

    A dip to -0.35 V ahead of every rising edge copies the enable inverter's undershoot.
    """
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge) / EN_RISE + 0.5, 0, 1)
        level = level + (ramp if index % 2 == 0 else -ramp)
        if index % 2 == 0:
            level = level - 0.35 / swing * np.clip(1 - np.abs(time - edge + 0.8 * EN_RISE) / (0.3 * EN_RISE), 0, 1)
    return swing * level


def record(amplitude, run=RUN, edges=(EDGE,), swing=1.8, seed=5):
    """Time, iout and en with jittered steps of about 1/160 of an LO period."""
    rng = np.random.default_rng(seed)
    count = int(2 * 160 * run / PERIOD) + 10
    inner = np.cumsum(rng.uniform(0.4, 1.6, count) * PERIOD / 160)
    time = np.concatenate([[0.0], inner[inner < run - 0.1 * PERIOD / 160], [run]])
    return time, signal(amplitude, time), enable(time, edges, swing)


def reference_envelope(amplitude, stamps, points=256):
    """Envelope at each stamp from a numpy FFT of the exact waveform over the period before it.

    The samples sit in the middle of their intervals, which keeps the sum second-order accurate
    while the amplitude changes across the window.
    """
    offsets = (np.arange(points) + 0.5) * PERIOD / points
    samples = signal(amplitude, stamps[:, None] - PERIOD + offsets[None, :])
    return np.abs(2 * np.fft.rfft(samples, axis=1)[:, 1] / points)


def reference_startup(amplitude, run=RUN):
    """First and last entries into the band in ns after EDGE, on a grid of 1/128 LO period."""
    stamps = EDGE + np.arange(int((run - EDGE) / PERIOD * 128) + 1) * PERIOD / 128
    values = reference_envelope(amplitude, stamps)
    final = np.mean(values[-post.FINAL_PERIODS * 128:])
    low, high = post.BAND_LOW * final, post.BAND_HIGH * final
    outside = (values < low) | (values > high)

    def entry(index):
        bound = low if values[index] < low else high
        fraction = (bound - values[index]) / (values[index + 1] - values[index])
        return (stamps[index] + fraction * PERIOD / 128 - EDGE) * 1e9

    entries = np.flatnonzero(outside[:-1] & ~outside[1:])
    return entry(entries[0]), entry(np.flatnonzero(outside)[-1])


def measured(capsys, tmp_path, amplitude, **options):
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(amplitude, **options)))
    assert code == 0, captured.err
    assert list(figures) == ["startup_ns"]
    return figures["startup_ns"]


# settling of known envelopes

def test_step_reads_its_delay_plus_the_window_lag(tmp_path, capsys):
    """startup_ns runs from EN's half-swing crossing to the envelope's last entry into the band.

    The envelope is stamped at the end of its one-period window, so a step reads its delay plus
    most of a period.
    """
    amplitude = step(0.3e-9)
    first, last = reference_startup(amplitude)
    figure = measured(capsys, tmp_path, amplitude)
    print(f"step: script {figure:.4f} ns, reference {last:.4f} ns")
    assert 0.3 + 0.7 * PERIOD * 1e9 < last < 0.3 + PERIOD * 1e9
    assert figure == pytest.approx(last, abs=0.02)


def test_exponential_matches_the_closed_form(tmp_path, capsys):
    delay, tau = 0.2e-9, 3e-9
    amplitude = exponential(delay, tau)

    # the one-period mean of A (1 - exp(-x / tau)) reaches the lower band edge here
    hand = delay + tau * math.log(tau * (math.exp(PERIOD / tau) - 1) / ((1 - post.BAND_LOW) * PERIOD))
    first, last = reference_startup(amplitude)
    figure = measured(capsys, tmp_path, amplitude)
    print(f"exponential: script {figure:.4f} ns, reference {last:.4f} ns, one-period mean {hand * 1e9:.4f} ns")
    assert figure == pytest.approx(last, abs=0.01)
    assert figure == pytest.approx(hand * 1e9, abs=0.1)


def test_envelope_matches_a_numpy_fft_of_each_period():
    amplitude = exponential(0.2e-9, 3e-9)
    time, iout, en = record(amplitude)
    stamps, values = post.envelope(time, iout, EDGE)
    assert stamps[0] == EDGE
    assert np.diff(stamps) == pytest.approx(PERIOD / post.STAMPS_PER_PERIOD)
    reference = reference_envelope(amplitude, stamps)
    error = np.max(np.abs(values - reference))
    print(f"largest envelope error {error * 1e6:.4f} uA over {len(stamps)} stamps")
    assert error < 1e-3 * FULL

    # the sliding sum is the library's phasor of every window
    tones = [abs(spectrum.tone(time, iout, LO, stamp - PERIOD, stamp, post.POINTS_PER_PERIOD))
             for stamp in stamps[::7]]
    assert values[::7] == pytest.approx(tones, rel=1e-9, abs=1e-15)


def test_envelope_is_stamped_at_the_end_of_its_window():
    time, iout, en = record(step(3 * PERIOD))
    stamps, values = post.envelope(time, iout, EDGE)
    at = {round((stamp - EDGE) / PERIOD * post.STAMPS_PER_PERIOD): value for stamp, value in zip(stamps, values)}
    print(f"envelope at 3, 3.5 and 4.125 periods after the edge: {at[96] * 1e3:.4f}, {at[112] * 1e3:.4f}, "
          f"{at[132] * 1e3:.4f} mA")
    assert at[96] == pytest.approx(FEEDTHROUGH, abs=1e-2 * FULL)
    assert 0.3 * FULL < at[112] < 0.7 * FULL
    assert at[132] == pytest.approx(FULL, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_output_sign_does_not_matter(tmp_path, capsys, sign):
    time, iout, en = record(exponential(0.2e-9, 3e-9))
    first, last = reference_startup(exponential(0.2e-9, 3e-9))
    code, figures, captured = posts.run(post, capsys, posts.write(tmp_path / post.DATA_FILE, time, sign * (iout - 0.3e-3), en))
    assert code == 0, captured.err
    assert figures["startup_ns"] == pytest.approx(last, abs=0.01)


def test_edge_is_half_the_swing_between_the_first_and_last_samples():
    time, iout, en = record(step(0.3e-9), swing=1.62)
    edge, half = post.enable_edge(time, en)
    print(f"edge at {edge * 1e9:.5f} ns through {half:.4f} V")
    assert half == pytest.approx(0.81, abs=1e-9)
    assert edge == pytest.approx(EDGE, abs=1e-13)


def test_just_past_the_limit_reads_just_above_it(tmp_path, capsys):
    amplitude = step(19e-9)
    first, last = reference_startup(amplitude)
    figure = measured(capsys, tmp_path, amplitude)
    print(f"late step: script {figure:.4f} ns, reference {last:.4f} ns")
    assert 20 < last < 20.1
    assert 20 < figure < 20.1
    assert figure == pytest.approx(last, abs=0.02)


def test_ringing_gives_the_last_exit_not_the_first_entry(tmp_path, capsys):
    amplitude = ringing(5e-9, 6e-9)
    first, last = reference_startup(amplitude)
    figure = measured(capsys, tmp_path, amplitude)
    print(f"ringing: first entry {first:.4f} ns, last {last:.4f} ns, script {figure:.4f} ns")
    assert last > first + 5
    assert figure == pytest.approx(last, abs=0.01)


@pytest.mark.parametrize("outside, inside, wrong", [
    (+0.26, -0.106, "a lower edge at 0.9"),
    (-0.26, +0.117, "a band of +/-10.875 %"),
], ids=["overshoot then undershoot", "undershoot then overshoot"])
def test_unequal_overshoot_and_undershoot(tmp_path, capsys, outside, inside, wrong):
    amplitude = bumps((outside, 5e-9, 4e-9), (inside, 13e-9, 6e-9))
    first, last = reference_startup(amplitude)

    # the second bump stays inside the 1 dB band but outside the wrong one
    stamps = EDGE + np.arange(10e-9, 17e-9, PERIOD / 64)
    values = reference_envelope(amplitude, stamps) / FULL
    if inside > 0:
        extreme = values.max()
        assert 2 - post.BAND_LOW < extreme < post.BAND_HIGH
    else:
        extreme = values.min()
        assert post.BAND_LOW < extreme < 0.9

    figure = measured(capsys, tmp_path, amplitude)
    print(f"bumps {outside:+} and {inside:+}: last entry {last:.4f} ns, script {figure:.4f} ns, "
          f"second bump's extreme {extreme:.4f}, which {wrong} would count")
    assert 5 < last < 8
    assert figure == pytest.approx(last, abs=0.01)


# outputs that do not settle

@pytest.mark.parametrize("amplitude", [
    lambda x: FULL * np.clip(x / (RUN - EDGE), 1e-3, 1),
    exponential(0.2e-9, 40e-9),
    bumps((0.2, 35e-9, 6e-9)),
], ids=["ramp", "slow drift", "late bump"])
def test_output_still_moving_at_the_end_is_refused(tmp_path, capsys, amplitude):
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(amplitude)), "not steady")


def test_dip_too_late_to_confirm_is_refused(tmp_path, capsys):
    centre = RUN - EDGE - 10.5 * PERIOD
    amplitude = bumps((-0.5, centre, PERIOD))
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(amplitude)), "too late to confirm")


def test_dip_that_leaves_enough_periods_is_accepted(tmp_path, capsys):
    amplitude = bumps((-0.5, RUN - EDGE - 14 * PERIOD, PERIOD))
    first, last = reference_startup(amplitude)
    figure = measured(capsys, tmp_path, amplitude)
    assert figure == pytest.approx(last, abs=0.02)
    assert figure > 20


def test_output_that_turns_off_is_refused(tmp_path, capsys):
    amplitude = lambda x: np.where((x > 0.2e-9) & (x < 20e-9), FULL, 0.0)
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(amplitude)), "final amplitude is zero")


def test_silent_output_is_refused(tmp_path, capsys):
    time, iout, en = record(step(0.3e-9))
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, time, np.zeros_like(iout), en), "final amplitude is zero")


def test_output_with_no_fundamental_is_refused(tmp_path, capsys):
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(lambda x: np.zeros_like(x))), "not steady|final amplitude is zero")


def test_output_already_on_at_the_edge_is_refused(tmp_path, capsys):
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(lambda x: np.full_like(x, FULL))), "already within 1.0 dB")


def test_run_too_short_after_the_edge_is_refused(tmp_path, capsys):
    path = posts.write(tmp_path / post.DATA_FILE, *record(step(0.3e-9), run=EDGE + 11.9 * PERIOD))
    posts.refused(post, capsys, path, "more than the 12 needed")


def test_edge_in_the_first_period_is_refused(tmp_path, capsys):
    path = posts.write(tmp_path / post.DATA_FILE, *record(step(0.3e-9), edges=(0.5 * PERIOD,)))
    posts.refused(post, capsys, path, "less than one LO period")


# EN edges

@pytest.mark.parametrize("edges, swing, message", [
    ((), 1.8, "no EN edge"),
    ((EDGE, EDGE + 10 * PERIOD), 1.8, "no EN edge"),
    ((EDGE, EDGE + 6 * PERIOD, EDGE + 8 * PERIOD), 1.8, "crosses 0.9000 V 3 times"),
    ((EDGE,), -1.8, "falls"),
    ((EDGE,), 0.4, "no EN edge"),
], ids=["flat", "rise and fall", "two rising edges", "falling edge", "small swing"])
def test_enable_without_one_rising_edge_is_refused(tmp_path, capsys, edges, swing, message):
    posts.refused(post, capsys, posts.write(tmp_path / post.DATA_FILE, *record(step(0.3e-9), edges=edges, swing=swing)), message)


def test_two_rising_edges_are_listed():
    edges = (EDGE, EDGE + 6 * PERIOD, EDGE + 8 * PERIOD)
    time, iout, en = record(step(0.3e-9), edges=edges)
    listed = ", ".join(f"{kind} at {edge * 1e9:.4f} ns" for kind, edge in zip(["rising", "falling", "rising"], edges))
    with pytest.raises(post.StartupError, match=re.escape(listed)):
        post.enable_edge(time, en)


# running the script

@pytest.mark.parametrize("how", ["SIGNOFF_DIR", "file argument", "folder argument"])
def test_script_runs_as_signoff_runs_it(tmp_path, how):
    amplitude = exponential(0.2e-9, 3e-9)
    path = posts.write(tmp_path / post.DATA_FILE, *record(amplitude))
    if how == "SIGNOFF_DIR":
        result = posts.script("startup", folder=tmp_path)
    else:
        result = posts.script("startup", argument=path if how == "file argument" else tmp_path)
    assert result.returncode == 0
    figures = {name: float(value) for name, value in posts.FIGURE.findall(result.stdout)}
    assert list(figures) == ["startup_ns"]
    assert figures["startup_ns"] == pytest.approx(reference_startup(amplitude)[1], abs=0.01)


def test_script_exits_non_zero_on_a_refusal(tmp_path):
    posts.write(tmp_path / post.DATA_FILE, *record(lambda x: FULL * np.clip(x / (RUN - EDGE), 1e-3, 1)))
    print("running benches/startup.py on a ramp")
    result = posts.script("startup", folder=tmp_path)
    assert result.returncode == 1
    assert posts.FIGURE.findall(result.stdout) == []
    assert "not steady" in result.stderr


# against ngspice

def test_figure_matches_an_ngspice_waveform(tmp_path, capsys):
    delay, tau = 0.2e-9, 3e-9
    deck = f"""Start-up post script against ngspice
VEN en 0 pwl(0 0 {EDGE - EN_RISE / 2:.12e} 0 {EDGE + EN_RISE / 2:.12e} 1.8)
REN en 0 1k
BOUT 0 out I = {FULL} * u(time - {EDGE + delay:.12e}) * (1 - exp(-(time - {EDGE + delay:.12e}) / {tau}))
+ * cos(2*pi*915e6*time + {PHASE}) + 0.3m
VSENSE out load 0
RLOAD load 0 100
.control
set num_threads=1
set rndseed=1
tran 5p {RUN:.12e}
let iout = i(vsense)
let en = v(en)
wrdata {post.DATA_FILE} iout en
fourier 915e6 iout
.endc
.end
"""
    fourier = spice.first_harmonic(spice.run(tmp_path, "startup.sp", deck))

    # ngspice takes its fourier table over the last period, which lies in the final window
    time, iout, en = post.read(tmp_path / post.DATA_FILE)
    edge, half = post.enable_edge(time, en)
    stamps, values = post.envelope(time, iout, edge)
    final, spread = post.final_amplitude(values)
    print(f"final amplitude: script {final * 1e3:.6f} mA, ngspice fourier {fourier * 1e3:.6f} mA")
    assert final == pytest.approx(fourier, rel=1e-3)
    assert final == pytest.approx(FULL, rel=1e-3)

    code, figures, captured = posts.run(post, capsys, tmp_path / post.DATA_FILE)
    assert code == 0, captured.err
    hand = (delay + tau * math.log(tau * (math.exp(PERIOD / tau) - 1) / ((1 - post.BAND_LOW) * PERIOD))) * 1e9
    print(f"startup: script {figures['startup_ns']:.4f} ns, one-period mean {hand:.4f} ns")
    assert edge == pytest.approx(EDGE, abs=1e-13)
    assert figures["startup_ns"] == pytest.approx(hand, abs=0.1)
