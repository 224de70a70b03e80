import os
import sys
from pathlib import Path

import numpy as np

from estal import measure

T_ENABLE = 2e-6 + 0.5e-9
T_CORE_ENABLE = 550e-9 + 0.5e-9  # middle of the en edge in bench/core.sp
# The core bench kicks the VCO at 50 ns while en is low, then reads what is left of it later, before en rises
CORE_HOLD_KICK = 50e-9
CORE_HOLD = (250e-9, 500e-9)
CORE_KICK_SEEN = 1e-3  # least differential excursion, V, that shows the kick reached the nodes
# The core bench ends once the VCO amplitude has settled for this long
CORE_SETTLED = 0.5e-6
CORE_KICK = 25e-9  # after enable, where the kick alone sets the amplitude
F_REF = 10e6
F_INBAND = 1e6
TONES = [1e6, 8.5e6, 9.5e6, 11e6, 12e6]
TUNED_TONES = TONES + [20e6]
# the band of the I/Q rows
IQ_BAND = (1e6, 8e6)
# A steady phase is one that stays within twice the benches' largest transient step
PHASE_SPREAD = 5e-9
NODES = ["node1_db", "node2_db", "node3_db", "node4_db", "node5_db", "out_db"]
NODES_Q = ["node1_q_db", "node2_q_db", "node3_q_db", "node4_q_db", "node5_q_db", "out_q_db"]
LOOP_STEP = 1.5e-6
# each step of the loop bench is read once vtg and the VCO's amplitude have settled
LOOP_SETTLE = 0.3e-6
# the VCO stop of bench/recovery.sp, and the end of the time it has to lock again
RECOVERY_STOP = (1.3e-6, 5.3e-6)
RECOVERY_END = 12.3e-6
LOOP_VTUNE = 0.70 + 0.05 * np.arange(14)


def table(name):
    if "SIGNOFF_DIR" not in os.environ:
        raise measure.MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / name)


def lock_figures(data):
    t = data["time"]
    level = 0.5 * data["ref"].max()
    last = (t[-1] - 2e-6, t[-1])
    f_vco = measure.clock_frequency(t, data["clk"], level, *last)
    return {
        "locked": measure.locked(t, data["ref"], data["clk"], last[0], level, PHASE_SPREAD),
        "vtune_final": measure.final_value(t, data["vtune"], 1e-6),
        "f_vco_mhz": f_vco / 1e6,
    }


def system():
    data = table("system.txt")
    t = data["time"]
    cutoffs = {}
    for channel in ("i", "q"):
        amps = measure.tone_amplitudes(t, data[f"out_{channel}"], TONES, t[-1] - 2e-6, t[-1])
        cutoffs[channel] = measure.fc_from_tones(TONES, amps, 0) / 1e6

    # LOCK DETECTOR
    level = 0.5 * data["ref"].max()
    if np.interp(T_ENABLE, t, data["lock"]) >= level:
        raise measure.MeasureError("locked is already high at enable")
    rise = measure.crossing(t, data["lock"], level, "rise")
    falls = measure.edges(t, data["lock"], level, "fall")
    if np.any(falls > rise):
        raise measure.MeasureError(f"locked falls again at {falls[falls > rise][0] * 1e6:.3f} us")

    return lock_figures(data) | {
        "locked_us": (rise - T_ENABLE) * 1e6,
        "lock_time_us": measure.lock_time(t, data["vtune"], T_ENABLE, period=1 / F_REF) * 1e6,
        "vco_start_us": measure.start_time(t, data["vco"], T_ENABLE, 1 / F_REF) * 1e6,
        "idd_ma": measure.final_value(t, data["idd"], 2e-6) * 1e3,
        "fc_i_mhz": cutoffs["i"],
        "fc_q_mhz": cutoffs["q"],
        "fc_mhz": measure.furthest(cutoffs, F_REF / 1e6)[1],
    }


def channel_figures(freq, gains):
    """Each channel's cutoff and attenuation at 20 MHz from its .ac response, the worse of the two,
    and the I/Q gain and phase differences."""
    figures, cutoffs, attens = {}, {}, {}
    for channel, gain in gains.items():
        gain_db = 20 * np.log10(np.abs(gain))
        cutoffs[channel] = measure.cutoff_from_ac(freq, gain_db, F_INBAND)
        attens[channel] = measure.attenuation_db(freq, gain_db, 20e6, F_INBAND)
        figures[f"cutoff_{channel}_mhz"] = cutoffs[channel] / 1e6
        figures[f"atten_20m_{channel}_db"] = attens[channel]
    figures["cutoff_mhz"] = measure.furthest(cutoffs, F_REF)[1] / 1e6
    figures["atten_20m_db"] = measure.worst(attens, "min")[1]
    figures["iq_gain_db"], figures["iq_phase_deg"] = measure.iq_difference(freq, gains["i"], gains["q"], *IQ_BAND)
    figures["iq_gain_5m_db"], figures["iq_phase_5m_deg"] = measure.iq_difference(freq, gains["i"], gains["q"], 5e6, 5e6)
    return figures


def cmfb():
    ac = table("response.txt")
    freq = ac["frequency"]
    peaks = measure.node_peaks_db(freq, {name: ac[name] for name in NODES + NODES_Q}, ac["input_db"])
    gains = {channel: ac[f"{channel}_re"] + 1j * ac[f"{channel}_im"] for channel in ("i", "q")}
    figures = channel_figures(freq, gains)
    return {
        "cutoff_ac_mhz": figures["cutoff_mhz"],
        "cutoff_ac_i_mhz": figures["cutoff_i_mhz"],
        "cutoff_ac_q_mhz": figures["cutoff_q_mhz"],
        "atten_20m_ac_db": figures["atten_20m_db"],
        "node_peak_db": measure.worst(peaks, "max")[1],
        "node_peak_low_db": measure.worst(peaks, "min")[1],
        "passband_db": measure.gain_at(freq, ac["out_db"] - ac["input_db"], F_INBAND),
        "iq_gain_nominal_db": figures["iq_gain_db"],
        "iq_phase_nominal_deg": figures["iq_phase_deg"],
        "iq_gain_nominal_5m_db": figures["iq_gain_5m_db"],
        "iq_phase_nominal_5m_deg": figures["iq_phase_5m_deg"],
    }


def hd3():
    data = table("hd3.txt")
    t = data["time"]
    # two periods of the 2 MHz tone, after the loop has settled
    found = {channel: measure.hd3_dbc(t, data[f"out_{channel}"], 2e6, t[-1] - 1e-6, t[-1]) for channel in ("i", "q")}
    return {"hd3_i_dbc": found["i"], "hd3_q_dbc": found["q"], "hd3_dbc": measure.worst(found, "max")[1]}


# DEVICE GROUPS OF THE FILTER'S NOISE
GM_ROLES = {"xm1": "input_pairs", "xm2": "input_pairs", "xm3": "degeneration", "xm4": "degeneration",
            "xm5": "cascodes", "xm6": "cascodes", "xm7": "fixed_tails", "xm8": "fixed_tails",
            "xm9": "tuned_tails", "xm10": "tuned_tails"}
LOAD_ROLES = {"xm1": "load_sources", "xm2": "load_sources", "xm3": "load_cascodes", "xm4": "load_cascodes",
              "xm5": "cmfb_sinks", "xm6": "cmfb_sinks"}


def noise_group(path):
    """Group of one device's noise, from its instance path, e.g.
    m.xchannels.xleapi.xg23.xm1.msky130_fd_pr__nfet_01v8."""
    parts = path.split(".")
    if len(parts) < 3:
        raise measure.MeasureError(f"no instance path in {path}")
    # both leapfrogs sit in the cell channels
    if parts[1] == "xchannels":
        parts = parts[:1] + parts[2:]
    if parts[1] == "xcore":
        return "core"
    if parts[1].startswith("xleap") and len(parts) >= 4:
        cell, device = parts[2], parts[3]
        roles = GM_ROLES if cell.startswith("xg") else LOAD_ROLES if cell.startswith("xl") else {}
        return roles.get(device, "cmfb_amplifiers" if cell.startswith("xl") else "other")
    return "bias_and_tuning"


def noise_groups(path):
    """Output noise of each device group, Vrms, from the integrated-noise plot that .noise prints."""
    power = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        # each transistor's and resistor's total, not its single sources (.id, .1overf, _thermal, ...)
        if name.startswith("onoise_total.m.") and name.split(".")[-1].startswith("msky130"):
            path_name = name[len("onoise_total."):]
        elif name.startswith("onoise_total_r.") and "_" not in name.split(".")[-1]:
            path_name = "r." + name[len("onoise_total_r."):]
        else:
            continue
        try:
            value = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"unreadable noise line: {line}") from error
        group = noise_group(path_name)
        power[group] = power.get(group, 0.0) + value ** 2
    if not power:
        raise measure.MeasureError(f"no device noise in {path}")
    return {group: float(np.sqrt(total)) for group, total in power.items()}


def noise():
    found = {}
    for channel in ("i", "q"):
        data = table(f"noise_{channel}.txt")
        found[channel] = measure.integrated_noise(data["frequency"], data["density"], 100e3, 10e6) * 1e6
    figures = {"noise_i_uvrms": found["i"], "noise_q_uvrms": found["q"], "noise_uvrms": measure.worst(found, "max")[1]}
    if "SIGNOFF_DIR" not in os.environ:
        raise measure.MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    groups = noise_groups(Path(os.environ["SIGNOFF_DIR"]) / "noise_devices.txt")
    for group, value in sorted(groups.items(), key=lambda item: -item[1]):
        figures[f"noise_i_{group}_uvrms"] = value * 1e6
    return figures


def loop_lock():
    """Lock voltage and Kvco where the stepped VCO's rising tuning curve crosses the reference."""
    vco = table("loop_vco.txt")
    t = vco["time"]
    level = 0.5 * vco["clk"].max()
    freqs = []
    for step in range(LOOP_VTUNE.size):
        start = step * LOOP_STEP + LOOP_SETTLE
        freqs.append(measure.clock_frequency(t, vco["clk"], level, start, (step + 1) * LOOP_STEP))
    freqs = np.array(freqs)

    crossing = np.nonzero((freqs[:-1] < F_REF) & (freqs[1:] >= F_REF))[0]
    if crossing.size == 0:
        raise measure.MeasureError(f"the VCO never rises through {F_REF} Hz: {freqs}")
    k = crossing[0]
    vlock = np.interp(F_REF, freqs[k:k + 2], LOOP_VTUNE[k:k + 2])
    kvco = (freqs[k + 1] - freqs[k]) / (LOOP_VTUNE[k + 1] - LOOP_VTUNE[k])
    return vlock, kvco


def loop():
    vlock, kvco = loop_lock()
    sink, source = table("loop_up.txt"), table("loop_dn.txt")

    def pump(suffix):
        return 0.5 * (abs(np.interp(vlock, sink["v-sweep"], sink["sink" + suffix]))
                      + abs(np.interp(vlock, source["v-sweep"], source["source" + suffix])))

    # Type-2 loop: pump into the filter impedance, the converter's response on the IP's loaded vtg
    # line, the VCO as an integrator, and the detector's half-period sampling delay. The locked mode
    # is the loop's steady state; the acquisition mode (fast) runs from the 8th to the 32nd VCO edge after enable.
    z = table("loop_z.txt")
    freq = z["frequency"]
    converter = table("loop_converter.txt")
    if converter["frequency"].shape != freq.shape or not np.allclose(converter["frequency"], freq, rtol=1e-6):
        raise measure.MeasureError("the converter's response and the loop filter's impedance have other frequencies")
    response = converter["hre"] + 1j * converter["him"]
    response = response / response[0]
    s = 2j * np.pi * freq
    vco = response * (2 * np.pi * kvco) / s * np.exp(-s / (2 * F_REF))
    icp, icp_fast = pump(""), pump("_fast")
    unity, margin = measure.loop_margin(freq, icp / (2 * np.pi) * (z["zre"] + 1j * z["zim"]) * vco)
    unity_fast, margin_fast = measure.loop_margin(freq, icp_fast / (2 * np.pi) * (z["zfre"] + 1j * z["zfim"]) * vco)
    return {"vlock": vlock, "kvco_mhz_v": kvco / 1e6, "icp_ua": icp * 1e6,
            "vtg_pole_mhz": measure.cutoff_from_ac(freq, 20 * np.log10(np.abs(response)), freq[0]) / 1e6,
            "bw_khz": unity / 1e3, "pm_deg": margin,
            "icp_fast_ua": icp_fast * 1e6, "bw_fast_khz": unity_fast / 1e3, "pm_fast_deg": margin_fast}


def core():
    data = table("core.txt")
    t, vco = data["time"], data["vco"]

    # A VCO that starts ends above the amplitude that its kick gave it; a dying one ends below.
    # The regulated VCO overshoots its final amplitude within a few periods, so the kick is read in the first quarter period.
    times, amplitude = measure.envelope(t, vco, 1 / F_REF)
    kick = np.abs(vco[(t > T_CORE_ENABLE) & (t < T_CORE_ENABLE + CORE_KICK)]).max()
    if amplitude[-1] <= kick:
        raise measure.MeasureError(f"the VCO ends at {amplitude[-1]:.3g} V, no more than the {kick:.3g} V after its kick")
    level = 0.5 * data["clk"].max()
    return {
        "vco_held_mvppd": core_held(t, vco) * 1e3,
        "vco_start_us": measure.start_time(t, vco, T_CORE_ENABLE, 1 / F_REF, window=CORE_SETTLED) * 1e6,
        "vco_amplitude_v": amplitude[-1],
        "f_vco_mhz": measure.clock_frequency(t, data["clk"], level, t[-1] - CORE_SETTLED, t[-1]) / 1e6,
    }


def core_held(t, vco):
    """Peak-to-peak of the VCO in the hold window, once its kick has been seen."""
    start, stop = CORE_HOLD
    if t[0] > CORE_HOLD_KICK or t[-1] < stop:
        raise measure.MeasureError(f"the record from {t[0]} to {t[-1]} s does not cover the kick and the hold window")
    after = (t >= CORE_HOLD_KICK) & (t < start)
    before = t < CORE_HOLD_KICK
    excursion = np.abs(vco[after] - np.mean(vco[before])).max() if before.any() and after.any() else 0.0
    if excursion < CORE_KICK_SEEN:
        raise measure.MeasureError(f"the kick moves the VCO by {excursion:.3g} V, under {CORE_KICK_SEEN} V")
    held = vco[(t >= start) & (t <= stop)]
    if held.size < 10:
        raise measure.MeasureError(f"the hold window holds {held.size} samples")
    return float(held.max() - held.min())


def recovery():
    data = table("recovery.txt")
    t = data["time"]
    level = 0.5 * data["ref"].max()
    start, release = RECOVERY_STOP
    if t[-1] < RECOVERY_END * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {t[-1]} s, before {RECOVERY_END} s")
    # the watchdog takes run low during the stop and high again once the VCO runs
    falls = measure.edges(t, data["run"], level, "fall")
    falls = falls[(falls > start) & (falls < release)]
    if falls.size == 0:
        raise measure.MeasureError(f"run stays high through the stop from {start} s to {release} s")
    rises = measure.edges(t, data["run"], level, "rise")
    if not np.any(rises > falls[0]):
        raise measure.MeasureError(f"run stays low after the stop that ends at {release} s")
    held = (t >= start) & (t <= release)
    return {
        "detect_us": (falls[0] - start) * 1e6,
        "vtune_peak_v": data["vtune"][held].max(),
        "relock_us": measure.lock_time(t, data["vtune"], release, period=1 / F_REF) * 1e6,
        "locked": measure.locked(t, data["ref"], data["clk"], t[-1] - 2e-6, level, PHASE_SPREAD),
    }


BENCHES = {"recovery": recovery, "system": system, "cmfb": cmfb, "hd3": hd3, "noise": noise, "loop": loop, "core": core}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m estal.figures {{{','.join(BENCHES)}}}")
    for key, value in BENCHES[argv[0]]().items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
