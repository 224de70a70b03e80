from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from estal import figures
from estal.measure import MeasureError

KVCO = 12e6
VLOCK = 1.0
ICP = 10e-6
R, C1, C2 = 20e3, 80e-12, 3e-12
# the converter's pole on vtg, far above the loop unless a test moves it
VTG_POLE = 50e6


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_files(folder, kvco=KVCO, vlock=VLOCK, sign=1, vtg_pole=VTG_POLE):
    t = np.arange(0, figures.LOOP_STEP * figures.LOOP_VTUNE.size, 0.5e-9)
    step = np.minimum((t // figures.LOOP_STEP).astype(int), figures.LOOP_VTUNE.size - 1)
    vtune = figures.LOOP_VTUNE[step]
    freq = figures.F_REF + sign * kvco * (vtune - vlock)
    phase = np.cumsum(freq) * 0.5e-9
    clk = np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)
    write(folder / "loop_vco.txt", ["time", "vtune", "clk", "vco"], [t, vtune, clk, clk - 0.9])

    volts = np.linspace(0.4, 1.5, 56)
    ones = np.ones_like(volts)
    write(folder / "loop_up.txt", ["v-sweep", "sink", "sink_fast"], [volts, -ICP * ones, -4 * ICP * ones])
    write(folder / "loop_dn.txt", ["v-sweep", "source", "source_fast"], [volts, -ICP * ones, -4 * ICP * ones])

    f = np.logspace(3, 8, 251)
    s = 2j * np.pi * f
    z = 1 / (s * C2 + 1 / (R + 1 / (s * C1)))
    zf = 1 / (s * C2 + 1 / (R / 2 + 1 / (s * C1)))
    write(folder / "loop_z.txt", ["frequency", "zre", "zim", "zfre", "zfim"], [f, z.real, z.imag, zf.real, zf.imag])
    # the converter's DC gain is part of Kvco, so only its shape counts
    h = 0.3 / (1 + s / (2 * np.pi * vtg_pole))
    write(folder / "loop_converter.txt", ["frequency", "hre", "him"], [f, h.real, h.imag])


def reference_margin(icp=ICP, r=R, vtg_pole=VTG_POLE):
    def gain(f):
        s = 2j * np.pi * f
        z = 1 / (s * C2 + 1 / (r + 1 / (s * C1)))
        converter = 1 / (1 + s / (2 * np.pi * vtg_pole))
        return icp / (2 * np.pi) * z * converter * 2 * np.pi * KVCO / s * np.exp(-s / (2 * figures.F_REF))

    unity = optimize.brentq(lambda f: abs(gain(f)) - 1, 1e4, 1e7)
    return unity, 180 + np.degrees(np.angle(gain(unity)))


def test_loop_figures_known_loop(tmp_path, monkeypatch):
    loop_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = figures.loop()
    unity, margin = reference_margin()
    assert found["vlock"] == pytest.approx(VLOCK, abs=0.01)
    assert found["kvco_mhz_v"] == pytest.approx(KVCO / 1e6, rel=0.03)
    assert found["icp_ua"] == pytest.approx(10.0, rel=1e-6)
    assert found["bw_khz"] == pytest.approx(unity / 1e3, rel=0.03)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    # acquisition mode: four times the pump into half the resistor
    unity_fast, margin_fast = reference_margin(icp=4 * ICP, r=R / 2)
    assert found["icp_fast_ua"] == pytest.approx(40.0, rel=1e-6)
    assert found["bw_fast_khz"] == pytest.approx(unity_fast / 1e3, rel=0.03)
    assert found["pm_fast_deg"] == pytest.approx(margin_fast, abs=1.0)
    assert found["bw_fast_khz"] > 1.5 * found["bw_khz"]


def test_loop_figures_take_the_converter_pole(tmp_path, monkeypatch):
    # a vtg pole at twice the acquisition crossover costs some 25 deg there
    loop_files(tmp_path, vtg_pole=1.5e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = figures.loop()
    unity, margin = reference_margin(vtg_pole=1.5e6)
    unity_fast, margin_fast = reference_margin(icp=4 * ICP, r=R / 2, vtg_pole=1.5e6)
    assert found["vtg_pole_mhz"] == pytest.approx(1.5, rel=0.02)
    assert found["bw_khz"] == pytest.approx(unity / 1e3, rel=0.03)
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["pm_fast_deg"] == pytest.approx(margin_fast, abs=1.0)
    assert margin_fast < reference_margin(icp=4 * ICP, r=R / 2)[1] - 15
    assert found["pm_fast_deg"] < found["pm_deg"]


def test_loop_figures_need_the_converter(tmp_path, monkeypatch):
    loop_files(tmp_path)
    (tmp_path / "loop_converter.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.loop()


def test_loop_figures_refuse_another_frequency_grid(tmp_path, monkeypatch):
    loop_files(tmp_path)
    path = tmp_path / "loop_converter.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.loop()


def test_loop_figures_follow_kvco(tmp_path, monkeypatch):
    loop_files(tmp_path, kvco=2 * KVCO, vlock=0.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = figures.loop()
    assert found["vlock"] == pytest.approx(0.8, abs=0.01)
    assert found["kvco_mhz_v"] == pytest.approx(2 * KVCO / 1e6, rel=0.03)


def test_loop_figures_need_a_crossing(tmp_path, monkeypatch):
    loop_files(tmp_path, vlock=2.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.loop()


def test_loop_figures_refuse_a_falling_curve(tmp_path, monkeypatch):
    # A falling curve with the pump as wired would push vtune away from lock
    loop_files(tmp_path, sign=-1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.loop()


def test_figures_need_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        figures.hd3()


def hold_part(t, kick=0.02, held=0.0):
    """A kick at CORE_HOLD_KICK that dies in 5 ns, and an oscillation of held volts peak-to-peak until enable."""
    since = t - figures.CORE_HOLD_KICK
    pulse = np.where(since >= 0, kick * np.exp(-np.maximum(since, 0) / 5e-9), 0)
    low = (since >= 0) & (t < figures.T_CORE_ENABLE)
    return pulse + np.where(low, held / 2 * np.sin(2 * np.pi * 10e6 * t), 0)


def core_file(folder, start=1e-6, amplitude=0.2, freq=12e6, kick=0.02, held=0.0):
    """A VCO whose envelope ramps linearly from enable to its final value over start seconds."""
    t = np.arange(0, 3e-6, 1e-9)
    ramp = np.clip((t - figures.T_CORE_ENABLE) / start, 0, 1)
    phase = np.sin(2 * np.pi * freq * t)
    vco = amplitude * ramp * phase + hold_part(t, kick, held)
    write(folder / "core.txt", ["time", "vco", "clk"], [t, vco, np.where(phase > 0, 1.8, 0.0)])


def test_core_figures_known_start(tmp_path, monkeypatch):
    core_file(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = figures.core()
    assert found["vco_start_us"] == pytest.approx(0.5, abs=0.06)
    assert found["vco_amplitude_v"] == pytest.approx(0.2, rel=0.02)
    assert found["f_vco_mhz"] == pytest.approx(12, rel=0.01)
    assert found["vco_held_mvppd"] == pytest.approx(0, abs=1e-6)


def test_core_figures_known_hold(tmp_path, monkeypatch):
    core_file(tmp_path, held=3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.core()["vco_held_mvppd"] == pytest.approx(3.0, rel=0.02)


def test_core_figures_need_an_oscillation(tmp_path, monkeypatch):
    core_file(tmp_path, amplitude=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.core()


def test_core_figures_refuse_a_dying_kick(tmp_path, monkeypatch):
    t = np.arange(0, 3e-6, 1e-9)
    decay = np.where(t > figures.T_CORE_ENABLE, 0.03 * np.exp(-(t - figures.T_CORE_ENABLE) / 0.4e-6), 0)
    phase = np.sin(2 * np.pi * 12e6 * t)
    write(tmp_path / "core.txt", ["time", "vco", "clk"], [t, decay * phase + hold_part(t), np.where(phase > 0, 1.8, 0.0)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.core()


def test_core_hold_needs_the_kick(tmp_path, monkeypatch):
    core_file(tmp_path, kick=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="kick"):
        figures.core()


def test_core_hold_needs_its_window():
    t = np.arange(0, 0.4e-6, 1e-9)
    with pytest.raises(MeasureError):
        figures.core_held(t, hold_part(t))


@pytest.mark.parametrize("case", [None, "core_garbled.txt"])
def test_core_figures_refuse_a_missing_or_garbled_record(tmp_path, monkeypatch, case):
    if case:
        (tmp_path / "core.txt").write_text((Path(__file__).parent / "cases" / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.core()


def test_noise_groups_known_sums():
    groups = figures.noise_groups(Path(__file__).parent / "cases" / "noise_devices.txt")
    # two input devices of 300 uV add in power; single sources and the totals are not counted again
    assert groups["input_pairs"] == pytest.approx(np.sqrt(2) * 3e-4)
    assert groups["load_sources"] == pytest.approx(2e-4)
    assert groups["cmfb_amplifiers"] == pytest.approx(1e-6)
    assert groups["core"] == pytest.approx(1e-4)
    assert groups["bias_and_tuning"] == pytest.approx(5e-6)


def test_noise_group_through_the_channels_cell():
    assert figures.noise_group("m.xchannels.xleapi.xg23.xm1.msky130_fd_pr__nfet_01v8") == "input_pairs"
    assert figures.noise_group("m.xchannels.xleapq.xl3.xm1.msky130_fd_pr__pfet_01v8_lvt") == "load_sources"
    assert figures.noise_group("m.xchannels.xleapi.xl3.xm7.msky130_fd_pr__nfet_01v8") == "cmfb_amplifiers"
    assert figures.noise_group("m.xcore.xint1i.xgin.xm1.msky130_fd_pr__nfet_01v8") == "core"
    assert figures.noise_group("m.xtune.xm5.msky130_fd_pr__nfet_01v8") == "bias_and_tuning"


def test_noise_groups_refuse_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        figures.noise_groups(Path(__file__).parent / "cases" / "empty.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("onoise_total.m.xleap.xg23.xm1.msky130_fd_pr__nfet_01v8 = many\\n")
    with pytest.raises(MeasureError):
        figures.noise_groups(bad)
    with pytest.raises(MeasureError):
        figures.noise_group("m")


def recovery_file(folder, relock=3e-6, stop=figures.RECOVERY_STOP, detect=2e-6, end=figures.RECOVERY_END, stay_down=False):
    """A loop that locks at 0.9 V, is preset to 0.95 V by the stop after the detection time, and
    settles back from the release along a ramp that enters the 1% band (9 mV) at relock."""
    dt = 1e-9
    t = np.arange(0, end + dt / 2, dt)
    start, release = stop
    vtune = np.full_like(t, 0.9)
    run = np.full_like(t, 1.8)
    run[(t >= start + detect) & (t < (2 * end if stay_down else release + 50e-9))] = 0.0
    stopped = (t >= start) & (t < release)
    after = t >= release
    ramp = relock / (1 - 0.009 / 0.05)
    vtune[after] = 0.9 + 0.05 * np.clip(1 - (t[after] - release) / ramp, 0, None)
    vtune[(t >= start + detect) & (t < release)] = 0.95
    ref = np.where(np.mod(t, 100e-9) < 50e-9, 1.8, 0.0)
    clk = np.where(stopped, 0.0, ref)
    write(folder / "recovery.txt", ["time", "vtune", "run", "ref", "clk", "stop"],
          [t, vtune, run, ref, clk, stopped * 1.8])


def test_recovery_figures_known_relock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for relock in (3e-6, 1.5e-6):
        recovery_file(tmp_path, relock=relock)
        found = figures.recovery()
        # vtune is averaged over one 100 ns reference period, which delays the crossing by 50 ns
        assert found["relock_us"] == pytest.approx(relock * 1e6 + 0.05, abs=0.02)
        assert found["detect_us"] == pytest.approx(2.0, abs=0.01)
        assert found["vtune_peak_v"] == pytest.approx(0.95, abs=1e-6)
        assert found["locked"] == 1


def test_recovery_figures_need_run_to_fall_and_rise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    recovery_file(tmp_path, detect=4.5e-6)
    with pytest.raises(MeasureError, match="stays high"):
        figures.recovery()
    recovery_file(tmp_path, stay_down=True)
    with pytest.raises(MeasureError, match="stays low"):
        figures.recovery()


def test_recovery_figures_refuse_a_short_or_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        figures.recovery()
    recovery_file(tmp_path, end=10e-6)
    with pytest.raises(MeasureError, match="ends at"):
        figures.recovery()


def system_file(folder, rise=15.3e-6, fall=None, end=16.5e-6, cutoff_q=10e6):
    """The whole circuit settled at a 10 MHz cutoff (Q at cutoff_q), with locked rising at rise (and falling at fall)."""
    dt = 2.5e-9
    t = np.arange(0, end + dt / 2, dt)
    after = np.clip(t - figures.T_ENABLE, 0, None)
    vtune = 1.0 - 0.2 * np.exp(-after / 0.3e-6)
    enable = np.where(t > figures.T_ENABLE, 1.8, 0.0)
    vco = np.where(t > figures.T_ENABLE, 0.1, 0.0) * np.sin(2 * np.pi * figures.F_REF * t)
    ref = np.where(np.mod(t, 100e-9) < 50e-9, 1.8, 0.0)
    def out(cutoff):
        gains = [1 / np.sqrt(1 + (f / cutoff) ** 12) for f in figures.TONES]
        return sum(0.02 * gain * np.sin(2 * np.pi * f * t) for f, gain in zip(figures.TONES, gains))
    idd = np.full_like(t, 1.6e-3)
    lock = 1.8 * np.clip((t - rise) / 1e-9 + 0.5, 0, 1)
    if fall is not None:
        lock = np.minimum(lock, 1.8 * np.clip((fall - t) / 1e-9 + 0.5, 0, 1))
    write(folder / "system.txt", ["time", "vtune", "enable", "vco", "ref", "clk", "out_i", "out_q", "idd", "lock"],
          [t, vtune, enable, vco, ref, ref, out(10e6), out(cutoff_q), idd, lock])


def test_system_figures_known_lock(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for rise in (15.3e-6, 8.1e-6):
        system_file(tmp_path, rise=rise)
        found = figures.system()
        assert found["locked_us"] == pytest.approx((rise - figures.T_ENABLE) * 1e6, abs=0.003)
        assert found["fc_mhz"] == pytest.approx(10, rel=0.01)
        assert found["locked"] == 1


def test_system_figures_carry_the_worse_channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for cutoff_q in (9.6e6, 10.4e6):
        system_file(tmp_path, cutoff_q=cutoff_q)
        found = figures.system()
        assert found["fc_i_mhz"] == pytest.approx(10, rel=0.01)
        assert found["fc_q_mhz"] == pytest.approx(cutoff_q / 1e6, rel=0.01)
        assert found["fc_mhz"] == found["fc_q_mhz"]


def channel_responses(cutoff_i=10e6, cutoff_q=10e6, gain_db=0.0, delay=0.0):
    """Two Butterworth channels; I has gain_db more gain and a delay against Q."""
    freq = np.logspace(5, 8, 301)
    gains = {}
    for channel, cutoff in (("i", cutoff_i), ("q", cutoff_q)):
        b, a = signal.butter(6, 2 * np.pi * cutoff, analog=True)
        gains[channel] = 0.5 * signal.freqs(b, a, worN=2 * np.pi * freq)[1]
    gains["i"] = gains["i"] * 10 ** (gain_db / 20) * np.exp(-2j * np.pi * freq * delay)
    return freq, gains


def test_channel_figures_carry_the_worse_channel():
    freq, gains = channel_responses(cutoff_q=10.3e6, gain_db=0.2, delay=1e-9)
    found = figures.channel_figures(freq, gains)
    assert found["cutoff_i_mhz"] == pytest.approx(10, rel=2e-3)
    assert found["cutoff_q_mhz"] == pytest.approx(10.3, rel=2e-3)
    assert found["cutoff_mhz"] == found["cutoff_q_mhz"]
    # the sixth-order roll-off: 20 MHz lies 36.1 dB down from the passband, less for the higher cutoff
    assert found["atten_20m_i_db"] == pytest.approx(36.12, abs=0.05)
    assert found["atten_20m_db"] == found["atten_20m_q_db"] < found["atten_20m_i_db"]
    assert found["iq_gain_5m_db"] == pytest.approx(0.2, abs=0.01)
    assert found["iq_phase_deg"] > 360 * 8e6 * 1e-9
    freq, gains = channel_responses(cutoff_i=9.6e6, cutoff_q=10.3e6)
    assert figures.channel_figures(freq, gains)["cutoff_mhz"] == pytest.approx(9.6, rel=2e-3)


def test_channel_figures_of_equal_channels():
    freq, gains = channel_responses(gain_db=0.3, delay=0.5e-9)
    found = figures.channel_figures(freq, gains)
    assert found["iq_gain_db"] == pytest.approx(0.3, abs=1e-6)
    assert found["iq_phase_deg"] == pytest.approx(360 * 8e6 * 0.5e-9, rel=1e-3)
    assert found["iq_phase_5m_deg"] == pytest.approx(360 * 5e6 * 0.5e-9, rel=1e-3)


def test_channel_figures_refuse_a_missing_channel():
    freq, gains = channel_responses()
    with pytest.raises(KeyError):
        figures.channel_figures(freq, {"i": gains["i"]})
    with pytest.raises(MeasureError):
        figures.channel_figures(freq[:-1], gains)


def test_system_figures_need_locked_to_rise_and_stay(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    system_file(tmp_path, rise=20e-6)
    with pytest.raises(MeasureError, match="no crossing"):
        figures.system()
    system_file(tmp_path, rise=12e-6, fall=14e-6)
    with pytest.raises(MeasureError, match="falls again"):
        figures.system()
    system_file(tmp_path, rise=1e-6)
    with pytest.raises(MeasureError, match="already high"):
        figures.system()
