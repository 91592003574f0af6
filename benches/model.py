#!/usr/bin/env python3
"""Model bench: the real-number model fitted to block runs, against the transistors' SFDR."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from deck import (HELD_AT, PERIOD, ROOT, BenchError, deck_record, environment, finish, held_controls,
                  held_samples, join_continuations, macro_deck, project_deck, run, simulated_core)
from fesk import analyse, read_record
from fesk.model import (capacitance, cascade, harmonic_fit, on_resistance, resistance_fit, sampled_noise, settling_fit,
                        trim_fit)
from fesk.waveform import read_wrdata, sample_at

FULL_SCALE = 0.9  # differential, peak to peak
COMMON_MODE = 0.9
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-1 / 20)  # differential peak at -1 dBFS
SOURCE_R = 50.0
PROBES = ("a_p", "a_n", "b_p", "b_n")
ANALOG_COPY = "fesk_analog_probed"
SEED = 1

SFDR_RECORD = (128, 61)
SINAD_RECORD = (1024, 487)
SFDR_FIRST = 100e-9  # start of the first recorded period, as in the sfdr bench's post script

HELD_LEVELS = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, 13)  # differential DC inputs
FIRST_PERIOD = 3  # periods of zero input before the first level
TRACK_END = 4.85e-9  # into a period, just before the clock falls
RON_LEVELS = np.linspace(-0.225, 0.225, 7)  # each side, less the common mode
RON_CURRENT = 300e-6
RON_LOADED_AT = 3.9e-9  # into track, late in the test current
RON_BASELINE_AT = 4.6e-9  # into track, after the test current and before S2 opens
FOLLOWER_SWEEP = 0.45  # V of b_n - b_p either side of zero
FOLLOWER_STEP = 0.025
TRIM_STEP = 3  # codes
AC_FREQUENCY = 10e6

LEVEL_CHANGE = 6e-9  # into the period before the level's own track, so in hold


# NETLIST COPIES
def probed_copies(netlist_text, analog_text):
    """fesk_core and fesk_analog with A and B brought out as ports, for the block runs."""
    core = simulated_core(netlist_text)
    words = core[0].split()
    nets = {word.lower() for line in core[1:-1] for word in line.split()[1:]}
    missing = [net for net in PROBES if net not in nets]
    if missing:
        raise BenchError("fesk_core has no net " + ", ".join(missing))
    lines = [" ".join([".subckt", "fesk_core_probed"] + words[2:] + list(PROBES))] + core[1:-1]
    lines.append(".ends fesk_core_probed")

    found = 0
    for line in join_continuations(analog_text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "fesk_analog":
            line = " ".join([".subckt", ANALOG_COPY] + words[2:] + list(PROBES))
        elif words and words[0].lower() == ".ends":
            line = f".ends {ANALOG_COPY}"
        elif words and words[0][0].lower() == "x" and words[-1].lower() == "fesk_core":
            line = " ".join(words[:-1] + list(PROBES) + ["fesk_core_probed"])
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"fesk_analog holds {found} instances of fesk_core, expected one")
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def normal_operation():
    return f"""* CLOCK, TRACK WHILE HIGH, STARTING IN TRACK
vclk clksrc 0 pulse({{dvdd}} 0 4.9n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* NORMAL TRACK AND HOLD AT THE RESET CODE 32
ibias ibias 0 10u
vpd pd 0 0
{held_controls()}"""


def inputs(positive, negative):
    return f"""* INPUT, 50 OHM A SIDE
vsp sp 0 {positive}
vsn sn 0 {negative}
rsp sp inp {SOURCE_R:g}
rsn sn inn {SOURCE_R:g}"""


# BLOCK RUNS
def staircase(levels):
    """PWL inputs of both sides, one differential level a period from FIRST_PERIOD on."""
    positive, negative = [(0, COMMON_MODE)], [(0, COMMON_MODE)]
    for index, level in enumerate(levels):
        change = (FIRST_PERIOD + index - 1) * PERIOD + LEVEL_CHANGE
        positive += [(change, positive[-1][1]), (change + 0.1e-9, COMMON_MODE + level / 2)]
        negative += [(change, negative[-1][1]), (change + 0.1e-9, COMMON_MODE - level / 2)]
    return pwl(positive), pwl(negative)


def held_run(folder, analog):
    """One held sample at each DC input level: the sampler's transfer and the output at the instant."""
    sources = f"{inputs(*staircase(HELD_LEVELS))}\n\n{normal_operation()}"
    stop = (FIRST_PERIOD + HELD_LEVELS.size) * PERIOD
    control = f"""save v(outp) v(outn) v(b_p) v(b_n)
tran 20p {stop:.6g}
wrdata held.txt v(outp)-v(outn) v(b_n)-v(b_p) 0.5*(v(b_p)+v(b_n))"""
    run(folder, "held", macro_deck("Fesk model: held samples of DC levels", sources, control,
                                   analog=analog, probes=PROBES))

    time, waves = read_wrdata(folder / "held.txt", columns=6)
    periods = (FIRST_PERIOD + np.arange(HELD_LEVELS.size)) * PERIOD
    output, held_b, common = (sample_at(time, wave, periods + HELD_AT) for wave in waves)
    if np.any(np.diff(held_b) <= 0) or np.any(np.diff(output) <= 0):
        raise BenchError("the held B or output does not rise with the input level")
    track = sample_at(time, waves[0], periods + TRACK_END)
    return {"track": float(np.mean(track)), "output": output, "held_b": held_b, "common": common}


def resistance_run(folder, analog):
    """S1's resistance at each input level, from a test current drawn from A during track."""
    start = FIRST_PERIOD * PERIOD
    stop = start + RON_LEVELS.size * PERIOD
    test = f"pulse(0 {RON_CURRENT:g} {start + 1.5e-9:.6g} 100p 100p 2.4n {PERIOD:g})"
    sources = f"""{inputs(*staircase(2 * RON_LEVELS))}

* TEST CURRENT FROM EACH A, MID-TRACK ONLY
itestp a_p avss {test}
itestn a_n avss {test}

{normal_operation()}"""
    control = f"""save v(inp) v(inn) v(a_p) v(a_n)
tran 20p {stop:.6g}
wrdata drop.txt v(inp)-v(a_p) v(inn)-v(a_n)"""
    run(folder, "resistance", macro_deck("Fesk model: S1 on-resistance", sources, control,
                                         analog=analog, probes=PROBES))

    time, drops = read_wrdata(folder / "drop.txt", columns=4)
    periods = start + PERIOD * np.arange(RON_LEVELS.size)
    levels, values = [], []
    for side, sign in zip(drops, (1, -1)):
        values.append(on_resistance(sample_at(time, side, periods + RON_LOADED_AT),
                                    sample_at(time, side, periods + RON_BASELINE_AT), RON_CURRENT))
        levels.append(sign * RON_LEVELS)
    return np.concatenate(levels), np.concatenate(values)


def static_run(folder, analog, common_law):
    """Hold state with B driven: the follower's transfer, the trim curve and the sampling capacitance.

    B's common mode follows the held samples' own, a quadratic in b_n - b_p.
    """
    square, linear, constant = common_law
    law = f"{constant:.9g}+({linear:.9g})*v(bdiff)+({square:.9g})*v(bdiff)*v(bdiff)"
    bits = "\n".join(f"bt{bit} t{bit} 0 v={{dvdd}}*(floor((v(code)+0.5)/{2 ** bit})"
                     f"-2*floor((v(code)+0.5)/{2 ** (bit + 1)}))" for bit in range(6))
    sources = f"""{inputs(COMMON_MODE, COMMON_MODE)}

* HOLD: S1 AND S2 OPEN, S3 CLOSED
vclk clksrc 0 0
rclk clksrc clk 50
ibias ibias 0 10u
vpd pd 0 0
{held_controls(code=None)}

* TRIM CODE AS A SWEPT LEVEL
vcode code 0 32
{bits}

* A AT THE COMMON MODE WITH AC, B DRIVEN ALONG ITS HELD PATH
vap a_p 0 dc {COMMON_MODE} ac 1
vbdiff bdiff 0 0
bbcm bcm 0 v={law}
ebp bpd bcm bdiff 0 -0.5
ebn bnd bcm bdiff 0 0.5
vsensep bpd b_p 0
vsensen bnd b_n 0"""
    # With KLU nearly every point of these sweeps fell back to gmin stepping (36 s for the follower
    # sweep against 15 s with the sparse solver, at tt), so this deck selects ngspice's own solver.
    control = f"""option sparse
dc vbdiff {-FOLLOWER_SWEEP} {FOLLOWER_SWEEP} {FOLLOWER_STEP}
wrdata follower.txt v(outp)-v(outn)
dc vcode 0 63 {TRIM_STEP}
wrdata trim.txt v(outp)-v(outn)
ac lin 3 {AC_FREQUENCY / 2:g} {AC_FREQUENCY * 1.5:g}
wrdata sampling.txt imag(i(vsensep)) imag(i(vsensen))"""
    run(folder, "static", macro_deck("Fesk model: follower, trim and sampling capacitance in hold",
                                     sources, control, analog=analog, probes=PROBES))

    difference, (follower,) = read_wrdata(folder / "follower.txt")
    codes, (trim,) = read_wrdata(folder / "trim.txt")
    frequency, currents = read_wrdata(folder / "sampling.txt", columns=4)
    values = [capacitance(current, at) for side in currents for current, at in zip(side, frequency)]
    if np.ptp(values) > 0.01 * np.mean(values):
        raise BenchError("the sampling capacitance moves by more than 1 % across "
                         f"{AC_FREQUENCY / 2e6:g} to {AC_FREQUENCY * 1.5e-6:g} MHz or between the sides")
    return difference, follower, np.round(codes), trim, float(np.mean(values))


# TRANSISTOR SPECTRUM
def transistor_sfdr(folder):
    """The transistors' held samples from the sfdr bench's own deck."""
    deck = project_deck("sfdr.sp")
    if deck_record(deck) != SFDR_RECORD:
        raise BenchError(f"benches/sfdr.sp records Ns, Np = {deck_record(deck)}, not {SFDR_RECORD}")
    run(folder, "sfdr", deck)
    samples, cycles = SFDR_RECORD
    _, held = held_samples(folder, "held.txt", SFDR_FIRST, samples)
    np.savetxt(folder / "transistor_samples.txt", held, fmt="%.12e")
    return analyse(held, samples, cycles, full_scale=FULL_SCALE)


# MODEL RUNS
def model_record(folder, parameters, samples, cycles, name):
    """One record of the model's held samples from Icarus, read back from its file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    program = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches" / "model_tb.sv"),
                               str(ROOT / "rtl" / "fesk_model.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    record = folder / name
    record.unlink(missing_ok=True)
    arguments = [f"+{key}={value:.12g}" for key, value in parameters.items()]
    arguments += [f"+samples={samples}", f"+cycles={cycles}", f"+amplitude={AMPLITUDE:.12g}",
                  f"+seed={SEED}", f"+record={record}"]
    simulated = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True,
                               cwd=folder)
    (folder / f"{record.stem}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or re.search(r"\b(fatal|error)\b", simulated.stdout + simulated.stderr, re.I):
        raise BenchError(f"the model run for {name} failed: {(simulated.stdout + simulated.stderr).strip()[-300:]}")
    return analyse(read_record(record, samples), samples, cycles, full_scale=FULL_SCALE)


def main():
    folder, _, _ = environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("SIGNOFF_TEMP is unset, so the kT/C noise has no temperature")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    analog = folder / f"{ANALOG_COPY}.spice"
    analog.write_text(probed_copies(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                    (ROOT / "spice" / "fesk_analog.spice").read_text()))

    # BLOCK RUNS
    held = held_run(folder, analog)
    levels, resistance = resistance_run(folder, analog)
    common_law = np.polyfit(held["held_b"], held["common"], 2)
    difference, follower, codes, trim, sampling = static_run(folder, analog, common_law)

    # FIT
    alpha, sampler_cubic = harmonic_fit(HELD_LEVELS, held["held_b"], AMPLITUDE)
    follower_gain, follower_cubic = harmonic_fit(difference, follower, alpha * AMPLITUDE)
    gain, cubic = cascade(alpha, sampler_cubic, follower_gain, follower_cubic)
    settled = np.interp(held["held_b"], difference, follower) - held["track"]
    settle_error, settle_curve = settling_fit(settled, held["output"] - held["track"], gain * AMPLITUDE)
    offset, trim_scale, trim_unit = trim_fit(codes, trim)
    ron, ron_slope, ron_curve = resistance_fit(levels, resistance)
    parameters = {
        "gain": gain,
        "cubic": cubic,
        "noise_rms": sampled_noise(gain, sampling, temperature),
        "settle_error": settle_error,
        "settle_curve": settle_curve,
        "cs": sampling,
        "ron": ron,
        "ron_slope": ron_slope,
        "ron_curve": ron_curve,
    }
    direct_gain, direct_cubic = harmonic_fit(HELD_LEVELS, held["output"], AMPLITUDE)
    print(f"sampler: alpha {alpha:.5f}, cubic {sampler_cubic:+.5f} /V2, Cs {sampling * 1e12:.4f} pF, "
          f"S1 {ron:.2f} ohm {ron_slope:+.2f} ohm/V {ron_curve:+.2f} ohm/V2")
    print(f"follower: gain {follower_gain:.5f}, cubic {follower_cubic:+.5f} /V2 along the held B, "
          f"B at {np.polyval(common_law, 0):.4f} V")
    print(f"held output at the instant: gain {direct_gain:.5f}, cubic {direct_cubic:+.5f} /V2")
    print(f"trim: offset {offset * 1e3:+.3f} mV at code 32, step {(trim[0] - trim[-1]) / 63 * 1e3:.4f} mV "
          "with B driven at its held level")
    print("fitted: " + ", ".join(f"{key} = {value:.6g}" for key, value in
                                 dict(parameters, offset=offset, trim_scale=trim_scale, trim_unit=trim_unit).items()))

    # SPECTRA
    # ngspice devices make no noise in a transient, so the model's SFDR record leaves out kT/C.
    transistor = transistor_sfdr(folder)
    model = model_record(folder, dict(parameters, noise_rms=0.0), *SFDR_RECORD, "model_sfdr.txt")
    record = model_record(folder, parameters, *SINAD_RECORD, "model_sinad.txt")

    print(f"model_sfdr_dbc = {model.sfdr_dbc:.3f}")
    print(f"transistor_sfdr_dbc = {transistor.sfdr_dbc:.3f}")
    print(f"sfdr_error_db = {abs(model.sfdr_dbc - transistor.sfdr_dbc):.3f}")
    print(f"largest spur at bin {model.spur_bin} (model) and {transistor.spur_bin} (transistors) of "
          f"{SFDR_RECORD[0]}")
    print(f"sinad_db = {record.sinad_db:.3f}")
    print(f"enob = {record.enob:.3f}")
    print(f"model record: Ns = {SINAD_RECORD[0]}, Np = {SINAD_RECORD[1]}, SFDR {record.sfdr_dbc:.2f} dBc, "
          f"THD {record.thd_db:.2f} dB, SNR {record.snr_db:.2f} dB")
    return 0


if __name__ == "__main__":
    finish(main)
