#!/usr/bin/env python3
"""Whole-circuit modulator bench"""

import argparse
import dataclasses
import os
import subprocess
import time
from pathlib import Path

import numpy as np

from trimming import ROOT, Conditions, LoadedResonator, bits, search
import blocks
from kaybandpass import model, raw, spectrum

FS_HZ = 42.8e6
PERIOD_S = 1 / FS_HZ
EDGE_S = 200e-12
RECORD = 512
TONE_BIN = 129
F_TONE_HZ = TONE_BIN * FS_HZ / RECORD
F0_HZ = 10.7e6
BAND_HZ = 2e6
SETTLE_CLOCKS = 64
CLOCKS_IN_POWER_DOWN = 3

# A tone counts as present while the bit stream carries it within 3 dB of the input level
TONE_WINDOW_DB = 3.0

# A 512-clock record's SNDR moves by about 2 dB (one sigma) with the noise that the model adds, because
# the loop is chaotic, so the model's figure is taken over several seeds
MODEL_SEEDS = 16
FIRST_EDGE_S = 5e-9

# -3 dBFS at the bit stream is 90 mV peak differential at the input
LEVEL_DBFS = -3.0
MINUS_3_DBFS_V = 0.090
INPUT_COMMON_MODE_V = 1.0


def rising_edge(index):
    """50% point of rising CLK edge index, counted from the first edge of the run."""
    return FIRST_EDGE_S + EDGE_S / 2 + index * PERIOD_S


def falling_edge(index):
    return FIRST_EDGE_S + PERIOD_S / 2 + EDGE_S / 2 + index * PERIOD_S


# PD falls at the falling edge after the last blocked clock, so clock n is edge index n + 2
RELEASE_S = falling_edge(CLOCKS_IN_POWER_DOWN - 1)
LAST_CLOCK = SETTLE_CLOCKS + RECORD


def clock_edge(n):
    return rising_edge(CLOCKS_IN_POWER_DOWN - 1 + n)


STOP_S = clock_edge(LAST_CLOCK + 1) + 2e-9

# A record of this many clocks or more is also judged in the 200 kHz channel, beside the image of the
# tone about f0 (2 f0 - f_tone), for the transistors and for the model with and without its noise term
CHANNEL_RECORD = 4096
CHANNEL_HZ = 200e3


def set_record(record):
    """Set the record length; the tone keeps its frequency, on bin 129 of every 512 clocks."""
    global RECORD, TONE_BIN, F_TONE_HZ, LAST_CLOCK, STOP_S
    if record < 512 or record % 512:
        raise SystemExit(f"record of {record} clocks is not a multiple of 512")
    RECORD = record
    TONE_BIN = 129 * record // 512
    F_TONE_HZ = TONE_BIN * FS_HZ / RECORD
    LAST_CLOCK = SETTLE_CLOCKS + RECORD
    STOP_S = clock_edge(LAST_CLOCK + 1) + 2e-9


def deck(conditions, ftrim, qtrim, amplitude):
    vddd = conditions.vddd
    levels = [f"Vftrim{bit} FTRIM{bit} 0 {value * vddd}" for bit, value in enumerate(bits(ftrim, 6))]
    levels += [f"Vqtrim{bit} QTRIM{bit} 0 {value * vddd}" for bit, value in enumerate(bits(qtrim, 4))]
    return "\n".join([
        "* kaybandpass whole circuit",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        f'.include "{ROOT}/cells/kaybandpass.spice"',
        "",
        f".param period={PERIOD_S:.6e} edge={EDGE_S:.6e} release={RELEASE_S:.6e}",
        f'.include "{ROOT}/benches/fixtures.spice"',
        "",
        "* input tone, 200 ohm a side",
        f"Vinp vinp_source 0 sin({INPUT_COMMON_MODE_V} {amplitude / 2:.6g} {F_TONE_HZ} 0 0 0)",
        f"Vinn vinn_source 0 sin({INPUT_COMMON_MODE_V} {-amplitude / 2:.6g} {F_TONE_HZ} 0 0 0)",
        "Rinp vinp_source VINP 200",
        "Rinn vinn_source VINN 200",
        "",
        "* trim codes",
        *levels,
        "",
        "* macro, DOUT loaded by 50 fF and a kit flip-flop",
        "Xdut VDDA VDDD 0 VINP VINN IBIAS CLK PD FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5"
        " QTRIM0 QTRIM1 QTRIM2 QTRIM3 DOUT VALID kaybandpass",
        "Cdout DOUT 0 50f",
        "Xreceiver CLK DOUT 0 0 RECEIVER RECEIVER received sky130_fd_sc_hd__dfxtp_1",
        "Cvalid VALID 0 50f",
        "",
        "* KLU is faster here with the same bits; it is kept out of .noise decks, which it breaks",
        ".options klu",
        ".save v(CLK) v(DOUT) v(VALID) v(xdut.SHORT) i(Vdda) i(Vddd)",
        f".tran 0.5n {STOP_S:.6e} 0 0.5n",
        ".control",
        "run",
        "write modulator.raw",
        ".endc",
        ".end",
    ])


def crossings(time_s, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def clock_of(event_s, edges_s):
    """Clock number of an event: the count of rising edges after PD fell and before the event."""
    return int(np.count_nonzero((edges_s > RELEASE_S) & (edges_s <= event_s)))


def model_records(parameters, amplitude, seeds=MODEL_SEEDS):
    """The model's bit streams for the same input and clocks as the whole circuit, one for each noise seed.

    The model starts at rest when SHORT releases the nodes on clock 56. DOUT in clock n holds the
    decision of clock n - 1, so the record's clocks 65 to 576 are the model's decisions 8 to 519.
    """
    release = 56
    first = SETTLE_CLOCKS + 1 - 1 - release
    records = []
    for seed in range(1, seeds + 1):
        run = model.run(parameters, amplitude, F_TONE_HZ, first + RECORD, start_s=clock_edge(release), seed=seed)
        records.append(run.decisions[first:first + RECORD])
    return records


def model_figures(records, level_dbfs):
    """Tone, share of seeds that carry the tone, and SNDR of the model, from mean amplitudes and mean powers."""
    amplitudes, signal, noise, single = [], [], [], []
    present = 0
    for bits in records:
        fit = spectrum.fit_tone(bits, FS_HZ, F_TONE_HZ)
        amplitudes.append(fit.amplitude)
        present += abs(fit.dbfs - level_dbfs) <= TONE_WINDOW_DB
        try:
            found = spectrum.sndr(bits, FS_HZ, F_TONE_HZ, F0_HZ, BAND_HZ)
        except ValueError as error:
            print(f"model record without an SNDR: {error}", flush=True)
            continue
        signal.append(found.signal_power)
        noise.append(found.noise_power)
        single.append(found.sndr_db)
    tone = 20 * np.log10(np.mean(amplitudes))
    share = present / len(records)
    if len(single) < len(records):
        return tone, share, None, None
    return tone, share, 10 * np.log10(np.mean(signal) / np.mean(noise)), float(np.std(single))


def channel_figures(bits):
    """SNDR in the 200 kHz channel and the tone's image about f0 in dBc, for one long record."""
    found = spectrum.sndr(bits, FS_HZ, F_TONE_HZ, F0_HZ, CHANNEL_HZ)
    tone = spectrum.fit_tone(bits, FS_HZ, F_TONE_HZ)
    image = spectrum.fit_tone(bits, FS_HZ, 2 * F0_HZ - F_TONE_HZ)
    return found, 20 * np.log10(image.amplitude / tone.amplitude)


def print_channel(stream, parameters, amplitude):
    """Judge a long record in the channel against the model, noiseless and with its noise term."""
    quiet = dataclasses.replace(parameters, noise_v_per_rthz=0.0)
    noiseless = model_records(quiet, amplitude, seeds=1)[0]
    noisy = model_records(parameters, amplitude)
    measured, image = channel_figures(stream)
    clean, clean_image = channel_figures(noiseless)
    pooled = [channel_figures(bits) for bits in noisy]
    signal = np.mean([found.signal_power for found, _ in pooled])
    noise = np.mean([found.noise_power for found, _ in pooled])
    noisy_sndr = 10 * np.log10(signal / noise)
    noisy_image = 20 * np.log10(np.mean([10 ** (level / 20) for _, level in pooled]))
    print(f"channel of {CHANNEL_HZ / 1e3:.0f} kHz over {RECORD} clocks: transistors {measured.sndr_db:.2f} dB, "
          f"model without noise {clean.sndr_db:.2f} dB, model with noise {noisy_sndr:.2f} dB "
          f"({MODEL_SEEDS} seeds); image {image:.1f}, {clean_image:.1f} and {noisy_image:.1f} dBc", flush=True)
    np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "model_noiseless_bits.txt", noiseless, fmt="%d")
    print(f"sndr_channel_db = {measured.sndr_db:.3f}")
    print(f"model_sndr_channel_db = {clean.sndr_db:.3f}")
    print(f"model_noisy_sndr_channel_db = {noisy_sndr:.3f}")
    print(f"channel_delta_db = {measured.sndr_db - clean.sndr_db:.3f}")
    print(f"channel_delta_noisy_db = {measured.sndr_db - noisy_sndr:.3f}")
    print(f"image_dbc = {image:.2f}")
    print(f"model_image_dbc = {clean_image:.2f}")
    print(f"model_noisy_image_dbc = {noisy_image:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Whole-circuit modulator bench")
    parser.add_argument("--level-dbfs", type=float, default=LEVEL_DBFS, help="input level, read at the bit stream")
    parser.add_argument("--record", type=int, default=RECORD, help="clocks judged after VALID, a multiple of 512")
    arguments = parser.parse_args()
    set_record(arguments.record)
    amplitude = MINUS_3_DBFS_V * 10 ** ((arguments.level_dbfs - LEVEL_DBFS) / 20)
    conditions = Conditions()
    folder = conditions.folder

    # Trim the resonator at this corner
    resonator = LoadedResonator(conditions)
    result = search(resonator)

    # Start the whole circuit
    deck_path = folder / "modulator.sp"
    deck_path.write_text(deck(conditions, result.ftrim, result.qtrim, amplitude) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    print(f"whole circuit at {conditions}: {LAST_CLOCK} clocks after power-down, tone {F_TONE_HZ / 1e6:.4f} MHz, "
          f"{amplitude * 1e3:.3f} mV peak differential ({arguments.level_dbfs:+.1f} dBFS nominal)",
          flush=True)
    wall = time.time()
    log = open(folder / "modulator.log", "w")
    whole = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    # Take the model's parameters from block runs meanwhile, at the same codes
    # The block decks write their own files, so they share the folder with the whole-circuit run.
    print("block runs for the model, beside the whole-circuit run", flush=True)
    try:
        parameters = blocks.loop_parameters(conditions, resonator)
    except BaseException:
        whole.kill()
        raise
    (folder / "parameters.json").write_text(parameters.to_json() + "\n")
    modelled = model_records(parameters, amplitude)

    # Wait for the whole circuit
    done = whole.wait()
    log.close()
    spent = time.time() - wall
    text = (folder / "modulator.log").read_text(errors="replace")
    if done != 0 or "simulation(s) aborted" in text or "Error" in text:
        raise SystemExit(f"whole-circuit run failed, see {folder / 'modulator.log'}")
    print(f"transient took {spent:.0f} s", flush=True)

    # Read the waveforms
    data = raw.read_vectors(folder / "modulator.raw", ["time", "v(clk)", "v(dout)", "v(valid)", "v(xdut.short)",
                                                       "i(vdda)", "i(vddd)"])
    time_s = np.real(data["time"])
    half = conditions.vddd / 2
    edges = crossings(time_s, np.real(data["v(clk)"]), half, rising=True)

    # Wake-up events
    short_falls = crossings(time_s, np.real(data["v(xdut.short)"]), half, rising=False)
    valid_rises = crossings(time_s, np.real(data["v(valid)"]), half, rising=True)
    short_falls = short_falls[short_falls > RELEASE_S]
    valid_rises = valid_rises[valid_rises > RELEASE_S]
    if short_falls.size == 0 or valid_rises.size == 0:
        raise SystemExit("SHORT never fell or VALID never rose after power-down")
    release_clock = clock_of(short_falls[0], edges)
    valid_clock = clock_of(valid_rises[0], edges)

    # Sample DOUT half a clock after each rising edge
    clocks = np.arange(SETTLE_CLOCKS + 1, LAST_CLOCK + 1)
    sample_s = np.array([clock_edge(n) for n in clocks]) + PERIOD_S / 2
    dout = np.interp(sample_s, time_s, np.real(data["v(dout)"]))
    stream = np.where(dout > half, 1.0, -1.0)
    np.savetxt(folder / "bits.txt", stream, fmt="%d")

    # A stream locked in an idle pattern has nothing in the band, so its SNDR is left unprinted and a row on it
    # fails as not measured
    try:
        measured = spectrum.sndr(stream, FS_HZ, F_TONE_HZ, F0_HZ, BAND_HZ).sndr_db
    except ValueError as error:
        print(f"whole-circuit SNDR not measured: {error}", flush=True)
        measured = None
    tone = spectrum.fit_tone(stream, FS_HZ, F_TONE_HZ)

    # Average supply current over the record
    window = (time_s >= clock_edge(SETTLE_CLOCKS + 1)) & (time_s <= clock_edge(LAST_CLOCK + 1))
    current = -(np.real(data["i(vdda)"]) + np.real(data["i(vddd)"]))
    average_a = np.trapezoid(current[window], time_s[window]) / (time_s[window][-1] - time_s[window][0])

    # Compare the model over the same clocks
    np.savetxt(folder / "model_bits.txt", np.array(modelled).T, fmt="%d")
    model_tone, model_share, model_sndr, model_spread = model_figures(modelled, arguments.level_dbfs)
    print(f"model over the same {RECORD} clocks, {MODEL_SEEDS} noise seeds: tone {model_tone:.3f} dBFS"
          + (f", SNDR {model_sndr:.2f} dB, {model_spread:.2f} dB sigma from seed to seed" if model_sndr else
             ", no SNDR"), flush=True)
    blocks.print_parameters(parameters)

    if measured is not None:
        print(f"sndr_2mhz_db = {measured:.3f}")
    print(f"tone_dbfs = {tone.dbfs:.3f}")
    print(f"tone_present = {int(abs(tone.dbfs - arguments.level_dbfs) <= TONE_WINDOW_DB)}")
    print(f"model_tone_present_share = {model_share:.3f}")
    print(f"tone_presence_delta = {int(abs(tone.dbfs - arguments.level_dbfs) <= TONE_WINDOW_DB) - int(model_share > 0.5)}")
    print(f"model_tone_dbfs = {model_tone:.3f}")
    print(f"tone_delta_db = {tone.dbfs - model_tone:.3f}")
    if model_sndr is not None:
        print(f"model_sndr_2mhz_db = {model_sndr:.3f}")
        print(f"model_sndr_sigma_db = {model_spread:.3f}")
    if measured is not None and model_sndr is not None:
        print(f"sndr_delta_db = {measured - model_sndr:.3f}")
    if RECORD >= CHANNEL_RECORD:
        print_channel(stream, parameters, amplitude)
    print(f"release_clock = {release_clock}")
    print(f"valid_clock = {valid_clock}")
    print(f"idd_ma = {abs(average_a) * 1e3:.4f}")
    print(f"ftrim = {result.ftrim}")
    print(f"qtrim = {result.qtrim}")
    print(f"transient_s = {spent:.0f}")


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
