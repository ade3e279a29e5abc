import math

import numpy as np
import pytest

from scrib import design, measure, post
from scrib.measure import MeasurementError

FS = 100e6


def biquad(gain=1.0, length=1000):
    caps = design.Capacitors(cr1=50e-15, cr2=50e-15, c1=1101e-15, c2=0.0, cb=500e-15, gain=gain)
    return design.impulse_response(caps, length)


def test_dtft_of_known_first_order_response():
    pole = 0.9
    response = pole ** np.arange(400)
    frequency = 1e6
    expected = 1 / (1 - pole * np.exp(-2j * math.pi * frequency / FS))
    assert measure.dtft(response, [frequency], FS)[0] == pytest.approx(expected, rel=1e-12)


def test_impulse_figures_of_the_solved_biquad():
    figures = measure.impulse_figures(0.2 * biquad(), FS, 0.2)
    assert figures["gain_10k_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["atten_6m_db"] == pytest.approx(31.1, abs=0.5)
    assert figures["ring_pct"] < 1


def test_stopband_figures_follow_the_transfer_function():
    caps = design.Capacitors(cr1=50e-15, cr2=50e-15, c1=1101e-15, c2=0.0, cb=500e-15)
    figures = measure.impulse_figures(0.2 * biquad(length=3000), FS, 0.2)
    reference, high, higher = np.abs(design.transfer(caps, [10e3, 20e6, 40e6]))
    assert figures["atten_20m_db"] == pytest.approx(20 * math.log10(reference / high), abs=0.01)
    assert figures["atten_40m_db"] == pytest.approx(20 * math.log10(reference / higher), abs=0.01)
    assert figures["atten_40m_db"] > figures["atten_20m_db"] > figures["atten_6m_db"]


def test_factor_of_two_in_amplitude_is_seen():
    figures = measure.impulse_figures(0.4 * biquad(), FS, 0.2)
    assert figures["gain_10k_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_wrong_sample_rate_moves_the_corner():
    figures = measure.impulse_figures(0.2 * biquad(), 2 * FS, 0.2)
    assert figures["f3db_mhz"] == pytest.approx(2.0, rel=2e-3)


def test_truncated_record_fails():
    with pytest.raises(MeasurementError):
        measure.impulse_figures(0.2 * biquad(length=250), FS, 0.2)


def test_garbled_record_fails():
    response = 0.2 * biquad()
    response[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.impulse_figures(response, FS, 0.2)
    with pytest.raises(MeasurementError):
        measure.impulse_figures([], FS, 0.2)


def test_decaying_tail_cancels_with_the_companion_baseline():
    n = np.arange(1000)
    tail = 1e-3 * np.exp(-n / 150.0)
    ripple = 50e-6 * np.cos(math.pi * n / 7)
    response = 0.2 * biquad()
    with_impulse = 0.6 + tail + ripple + response
    baseline = 0.6 + tail + ripple
    figures = measure.impulse_figures(with_impulse - baseline, FS, 0.2)
    assert figures["gain_10k_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["ring_pct"] < 1

    # without the baseline the tail spoils the gain
    spoiled = measure.impulse_figures(with_impulse - 0.6, FS, 0.2)
    assert abs(spoiled["gain_10k_db"]) > 0.5


def impulse_record(tmp_path, tail=0.0, impulse_at=250, amplitude=0.2, raised=1, decay=25.0):
    """An impulse bench record: phase 1 ends every 10 ns, OUT holds each sample through phase 1,
    and the source is raised over `raised` samples from sample `impulse_at`."""
    period = 1 / FS
    count = impulse_at + 400
    time = np.arange(0, count * period, period / 20)
    cycle = np.floor(time / period).astype(int)
    within = np.mod(time, period) / period
    phi1 = 1.2 * np.clip(np.minimum(within - 0.02, 0.48 - within) / 0.01, 0, 1)
    n = np.arange(count)
    h = np.zeros(count)
    h[impulse_at:] = amplitude * biquad(length=count - impulse_at)
    samples = 0.57 + tail * np.exp(-n / decay) + 0.2e-6 * np.cos(math.pi * n / 7) + h
    # a phase-1 sample is the value held when phase 1 ends, in the cycle before
    out = samples[np.clip(cycle - 1, 0, None)]
    source = np.where((cycle - 1 >= impulse_at) & (cycle - 1 < impulse_at + raised), 0.6 + amplitude, 0.6)
    rows = "\n".join(f"{a:.12e} {b:.6e} {c:.12e} {d:.9e} {d:.9e} {c:.9e} {c:.9e}"
                     for a, b, c, d in zip(time, phi1, out, source))
    (tmp_path / "impulse.txt").write_text("time phi1 out src in a b\n" + rows + "\n")
    return post.read_record(tmp_path / "impulse.txt", ["phi1", "out", "src", "in", "a", "b"])


def test_late_impulse_takes_its_baseline_from_the_same_run(tmp_path):
    record = impulse_record(tmp_path, tail=1e-3)
    response, amplitude, ends, first, drift = post.late_impulse_response(record)
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert ends[first] == pytest.approx(251.475e-8, abs=1e-10)
    assert abs(drift) < 1e-6
    figures = measure.impulse_figures(response, FS, amplitude)
    assert figures["gain_10k_db"] == pytest.approx(0.0, abs=2e-3)
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=3e-3)


def test_late_impulse_fails_on_a_live_tail(tmp_path):
    # the wake-up tail is still 18 uV at the impulse
    record = impulse_record(tmp_path, tail=1e-3, impulse_at=100)
    with pytest.raises(MeasurementError, match="still moves"):
        post.late_impulse_response(record)


def test_late_impulse_needs_one_raised_sample_after_the_window(tmp_path):
    with pytest.raises(MeasurementError, match="baseline"):
        post.late_impulse_response(impulse_record(tmp_path, impulse_at=20))
    with pytest.raises(MeasurementError, match="found 2"):
        post.late_impulse_response(impulse_record(tmp_path, raised=2))
    with pytest.raises(MeasurementError, match="no impulse"):
        post.late_impulse_response(impulse_record(tmp_path, amplitude=0.0))


def test_swapped_clock_phase_is_seen():
    # OUT holds a known value through each phase 1 and moves in phase 2
    period = 1 / FS
    time = np.arange(0, 1e-6, period / 100)
    cycle = np.floor(time / period)
    within = np.mod(time, period) / period
    phi1 = 1.2 * np.clip(np.minimum(within - 0.02, 0.48 - within) / 0.01, 0, 1)
    held = 0.6 + 0.01 * np.sin(cycle)
    out = np.where(within < 0.5, held, held + 0.05)
    record = {"time": time, "phi1": phi1, "out": out}
    ends = post.phase1_ends(record)
    expected = 0.6 + 0.01 * np.sin(np.floor(ends / period))
    assert post.sampled(record, "out", ends) == pytest.approx(expected, abs=1e-9)

    phi2 = 1.2 * np.clip(np.minimum(within - 0.52, 0.98 - within) / 0.01, 0, 1)
    swapped = {"time": time, "phi1": phi2, "out": out}
    wrong = post.sampled(swapped, "out", post.phase1_ends(swapped))
    assert np.max(np.abs(wrong - 0.6)) > 0.04


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.1 * np.exp(-time / 0.2e-6)
    settled = measure.settle_time(time, signal, 0.0, 0.001)
    assert settled == pytest.approx(0.2e-6 * math.log(100), rel=1e-2)


def test_settle_time_fails_on_a_truncated_record():
    time = np.linspace(0, 1e-6, 1001)
    signal = 0.1 * np.exp(-time / 0.2e-6)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, signal, 0.0, 0.001)


def test_sine_fit_finds_two_tones():
    time = np.arange(2560) / FS
    signal = 0.6 + 0.1 * np.sin(2 * math.pi * 390.625e3 * time + 0.3) + 0.004 * np.cos(2 * math.pi * 6e6 * time)
    offset, amplitudes = measure.sine_fit(time, signal, [390.625e3, 6e6])
    assert offset == pytest.approx(0.6, abs=1e-9)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.004, rel=1e-9)


def test_worst_is_independent_of_order():
    cases = [("a", 3.0), ("b", 5.0)]
    assert measure.worst(cases, key=lambda item: item[1])[0] == "b"
    assert measure.worst(cases[::-1], key=lambda item: item[1])[0] == "b"
    with pytest.raises(MeasurementError):
        measure.worst([], key=lambda item: item)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.read_record(tmp_path / "absent.txt", ["phi1", "out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(phi1) v(out)\n0 0 0.6\n1e-9 1.2 0.6x\n2e-9 0 0.6\n")
    with pytest.raises(MeasurementError):
        post.read_record(garbled, ["phi1", "out"])
    short = tmp_path / "short.txt"
    short.write_text("time v(phi1)\n0 0\n1e-9 1.2\n2e-9 0\n")
    with pytest.raises(MeasurementError):
        post.read_record(short, ["phi1", "out"])


def test_wake_settling_from_records(tmp_path):
    # a step that settles with a 0.2 us time constant after 0.4 us of preset, and IN back at the
    # common mode from 2.6 us
    period = 1e-8
    time = np.arange(0, 4.2e-6, period / 20)
    within = np.mod(time, period) / period
    phi1 = 1.2 * np.clip(np.minimum(within - 0.02, 0.48 - within) / 0.01, 0, 1)
    rising = np.where(time > 0.4e-6, 1 - np.exp(-(time - 0.4e-6) / 0.2e-6), 0.0)
    falling = np.where(time > 2.6e-6, 1 - np.exp(-(time - 2.6e-6) / 0.2e-6), 0.0)
    enable = np.where(time > 0.1e-6, 1.2, 0.0)
    source = np.where(time > 2.6e-6, 0.6, 0.7)
    out = 0.7 * rising - 0.1 * falling
    path = tmp_path / "wake.txt"

    def write(end):
        kept = time < end
        rows = "\n".join(f"{a:.12e} {b:.6e} {c:.9e} {d:.3f} {e:.3f}" for a, b, c, d, e
                         in zip(time[kept], phi1[kept], out[kept], enable[kept], source[kept]))
        path.write_text("time v(phi1) v(out) v(en) v(src)\n" + rows + "\n")

    import contextlib
    import io
    write(4.2e-6)
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        post.wake(tmp_path)
    figures = dict(line.split(" = ") for line in buffer.getvalue().splitlines())
    # 0.7 V step to within 1 mV, 0.3 us + 0.2 us * ln(700) after EN
    assert float(figures["settle_us"]) == pytest.approx(0.3 + 0.2 * math.log(700), abs=0.02)
    assert float(figures["step_mv"]) == pytest.approx(100, abs=0.5)

    # a record that stops within 1.4 us of the return gives no settled reference
    write(3.6e-6)
    with pytest.raises(MeasurementError, match="after IN returns"):
        post.wake(tmp_path)

    # IN held through the whole record
    source[:] = 0.7
    write(4.2e-6)
    with pytest.raises(MeasurementError, match="return to the common mode"):
        post.wake(tmp_path)


def test_function_rejection_and_offset_from_a_record(tmp_path):
    # the output carries the tone at 0.9 and the blocker at 0.03 of the input, 30 mV below it
    period = 1e-8
    time = np.arange(0, 4.3e-6, period / 20)
    within = np.mod(time, period) / period
    phi1 = 1.2 * np.clip(np.minimum(within - 0.02, 0.48 - within) / 0.01, 0, 1)
    tone = 0.1 * np.sin(2 * math.pi * 390.625e3 * time)
    blocker = 0.1 * np.sin(2 * math.pi * 6e6 * time)
    source = 0.6 + tone + blocker
    out = 0.57 + 0.9 * tone + 0.03 * blocker
    rows = "\n".join(f"{a:.12e} {b:.6e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, phi1, out, source))
    (tmp_path / "function.txt").write_text("time v(phi1) v(out) v(in)\n" + rows + "\n")
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        post.function(tmp_path)
    figures = dict(line.split(" = ") for line in buffer.getvalue().splitlines())
    assert float(figures["rejection_db"]) == pytest.approx(20 * math.log10(30), abs=0.01)
    assert float(figures["dc_offset_mv"]) == pytest.approx(-30, abs=0.01)

    # a record without the input column fails
    (tmp_path / "function.txt").write_text("time v(phi1) v(out)\n" + "\n".join(
        f"{a:.12e} {b:.6e} {c:.9e}" for a, b, c in zip(time, phi1, out)) + "\n")
    with pytest.raises(MeasurementError):
        post.function(tmp_path)


def test_post_without_a_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["post", "impulse"]) == 2
    assert post.main(["post", "impulse", str(tmp_path / "absent")]) == 2
    assert post.main(["post", "impulse", str(tmp_path)]) == 1


def input_range_record(path, low_clip, high_clip, stop=10.5e-6):
    period = 1e-8
    time = np.arange(0, stop, period / 20)
    within = np.mod(time, period) / period
    phi1 = 1.2 * np.clip(np.minimum(within - 0.02, 0.48 - within) / 0.01, 0, 1)
    source = np.interp(time, [0, 1.5e-6, 4.5e-6, 10.5e-6], [0.6, 0.6, 0.2, 1.0])
    out = np.clip(source, low_clip, high_clip) - 0.005
    rows = "\n".join(f"{a:.12e} {b:.6e} {c:.9e} {d:.9e} {d:.9e}" for a, b, c, d in zip(time, phi1, out, source))
    (path / "input_range.txt").write_text("time v(phi1) v(out) v(in) v(b)\n" + rows + "\n")


def printed(function, folder):
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function(folder)
    return {name: float(value) for name, value in (line.split(" = ") for line in buffer.getvalue().splitlines())}


def test_input_range_finds_both_clipping_levels(tmp_path):
    input_range_record(tmp_path, 0.3, 0.9)
    figures = printed(post.input_range, tmp_path)
    assert figures["in_low_v"] == pytest.approx(0.29, abs=0.003)
    assert figures["in_high_v"] == pytest.approx(0.91, abs=0.003)
    assert figures["low_limited"] == 1 and figures["high_limited"] == 1
    assert figures["offset_mv"] == pytest.approx(-5, abs=0.01)


def test_input_range_without_clipping_reports_the_ramp_ends(tmp_path):
    input_range_record(tmp_path, 0.0, 1.2)
    figures = printed(post.input_range, tmp_path)
    assert figures["in_low_v"] == pytest.approx(0.2, abs=0.003)
    assert figures["in_high_v"] == pytest.approx(1.0, abs=0.003)
    assert figures["low_limited"] == 0 and figures["high_limited"] == 0


def test_truncated_input_range_record_fails(tmp_path):
    input_range_record(tmp_path, 0.3, 0.9, stop=9e-6)
    with pytest.raises(MeasurementError):
        post.input_range(tmp_path)


def test_transfer_figures_of_a_two_microsecond_record():
    # the model bench's transistor run ends 2 us after the impulse; its transfer figures lie within
    # 0.01 dB (0.03 dB at 40 MHz) and 0.1 % of those of the 10 us record, and a record shorter than
    # asked for fails
    full = measure.impulse_figures(0.2 * biquad(), FS, 0.2)
    short = measure.transfer_figures(0.2 * biquad(length=200), FS, 0.2, record_min=1.95e-6)
    for name in ("gain_10k_db", "atten_6m_db"):
        assert short[name] == pytest.approx(full[name], abs=0.01)
    assert short["atten_40m_db"] == pytest.approx(full["atten_40m_db"], abs=0.03)
    assert short["f3db_mhz"] == pytest.approx(full["f3db_mhz"], rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.transfer_figures(0.2 * biquad(length=150), FS, 0.2, record_min=1.95e-6)


def test_noise_estimate_shapes_kt_c_by_the_nominal_filter(tmp_path, monkeypatch):
    from scrib import compensate

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text("amp_uvrms = 100\namp_gain = 0.99\n")
    figures = printed(post.noise, tmp_path)
    # the nominal filter, not the drawn capacitors alone, which make a slower one
    nominal = compensate.nominal_capacitors(0.99)
    drawn = post.core_capacitors()
    assert design.f3db(nominal) == pytest.approx(1e6, rel=1e-6)
    assert design.f3db(drawn) < 0.8e6
    assert figures["ktc_shaping"] == pytest.approx(np.sum(design.impulse_response(nominal, 3000) ** 2), rel=1e-5)
    assert figures["ktc_shaping"] > 1.2 * np.sum(design.impulse_response(drawn, 3000) ** 2)
    assert figures["output_uvrms"] == pytest.approx(math.hypot(100, figures["ktc_uvrms"]), rel=1e-5)

    # a run log without the amplifier's gain fails
    (tmp_path / "run.log").write_text("amp_uvrms = 100\n")
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
