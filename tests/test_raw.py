# Raw file reader tests

import subprocess
import shutil

import numpy as np
import pytest

from kaybandpass.raw import MissingVariableError, RawFileError, read_raw, read_vectors

NAMES = ["time", "v(out)", "i(vin)"]
TYPES = ["time", "voltage", "current"]


def header(points, flags="real", names=NAMES, types=TYPES, plotname="Transient Analysis"):
    lines = [
        "Title: synthetic test deck",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, types))]
    return "\n".join(lines) + "\n"


def synthetic_data(points=5, complex_values=False):
    generator = np.random.default_rng(21)
    data = generator.normal(size=(points, len(NAMES)))
    data[:, 0] = np.arange(points) * 1e-9
    if complex_values:
        data = data + 1j * generator.normal(size=data.shape)
        data[:, 0] = np.arange(points) * 1e6 + 0j
    return data


def binary_plot(data, points=None, flags=None):
    complex_values = np.iscomplexobj(data)
    flags = flags or ("complex" if complex_values else "real")
    text = header(len(data) if points is None else points, flags) + "Binary:\n"
    if complex_values:
        values = np.stack([data.real, data.imag], axis=-1)
    else:
        values = data
    return text.encode() + np.ascontiguousarray(values, dtype="<f8").tobytes()


def ascii_plot(data):
    complex_values = np.iscomplexobj(data)
    lines = [header(len(data), "complex" if complex_values else "real") + "Values:"]
    for point, row in enumerate(data):
        for index, value in enumerate(row):
            text = f"{value.real:.17e},{value.imag:.17e}" if complex_values else f"{value:.17e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    return ("\n".join(lines) + "\n").encode()


@pytest.mark.parametrize("complex_values", [False, True])
@pytest.mark.parametrize("writer", [binary_plot, ascii_plot])
def test_round_trip(tmp_path, writer, complex_values):
    data = synthetic_data(complex_values=complex_values)
    path = tmp_path / "plot.raw"
    path.write_bytes(writer(data))
    plot = read_raw(path)[0]
    assert plot.is_complex == complex_values
    assert plot.names == NAMES
    for index, name in enumerate(NAMES):
        assert np.array_equal(plot[name], data[:, index])
    assert np.array_equal(plot["V(OUT)"], data[:, 1])


def test_two_plots_in_one_file(tmp_path):
    first, second = synthetic_data(4), synthetic_data(6, complex_values=True)
    path = tmp_path / "two.raw"
    path.write_bytes(binary_plot(first) + ascii_plot(second))
    plots = read_raw(path)
    assert [plot.points for plot in plots] == [4, 6]
    assert np.array_equal(read_vectors(path, ["i(vin)"])["i(vin)"], second[:, 2])


def test_missing_variable_fails(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(binary_plot(synthetic_data()))
    with pytest.raises(MissingVariableError, match="v\\(in\\)"):
        read_vectors(path, ["v(out)", "v(in)"])


GARBLED = {
    "truncated data": lambda: binary_plot(synthetic_data())[:-8],
    "truncated header": lambda: header(5).encode()[:60],
    "header only": lambda: header(5).encode(),
    "more points than written": lambda: binary_plot(synthetic_data(), points=6),
    "fewer points than written": lambda: binary_plot(synthetic_data(), points=4),
    "bad flags": lambda: binary_plot(synthetic_data(), flags="double trouble"),
    "point count not a number": lambda: binary_plot(synthetic_data()).replace(b"No. Points: 5", b"No. Points: five"),
    "header line without key": lambda: binary_plot(synthetic_data()).replace(b"Date:", b"Date"),
    "variable line garbled": lambda: binary_plot(synthetic_data()).replace(b"\t1\tv(out)", b"\t7\tv(out)"),
    "variable count too high": lambda: binary_plot(synthetic_data()).replace(b"No. Variables: 3", b"No. Variables: 4"),
    "ascii value garbled": lambda: ascii_plot(synthetic_data()).replace(b"\t", b"\tx", 3),
    "ascii point missing": lambda: ascii_plot(synthetic_data()).rsplit(b" 4\t", 1)[0],
    "ascii complex without imaginary part": lambda: ascii_plot(synthetic_data(complex_values=True)).replace(b",", b" ", 1),
    "not a number": lambda: binary_plot(np.where(np.arange(15).reshape(5, 3) == 7, np.nan, synthetic_data())),
    "empty file": lambda: b"",
    "binary noise": lambda: np.random.default_rng(3).bytes(400),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    path = tmp_path / "bad.raw"
    path.write_bytes(GARBLED[case]())
    with pytest.raises(RawFileError):
        read_raw(path)


RC_DECK = """RC low-pass for the raw reader
V1 in 0 PULSE(0 1 0 1p 1p 1 2) AC 1
R1 in out 1k
C1 out 0 1n
.control
{setting}
tran 10n 5u
write {tran_file} v(out)
ac lin 101 10k 1meg
write {ac_file} v(out)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_file_written_by_ngspice(tmp_path, filetype):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "rc.cir"
    deck.write_text(RC_DECK.format(setting=f"set filetype={filetype}", tran_file="tran.raw", ac_file="ac.raw"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # Check the step response against exp(-t/RC)
    tran = read_vectors(tmp_path / "tran.raw", ["time", "v(out)"])
    time, output = tran["time"].real, tran["v(out)"].real
    print(f"{filetype}: {time.size} transient points, v(out) ends at {output[-1]:.4f} V")
    assert time.size > 100
    assert np.max(np.abs(output - (1 - np.exp(-time / 1e-6)))) < 0.01

    # Check the ac response against 1/(1 + j w RC)
    ac = read_raw(tmp_path / "ac.raw")[-1]
    assert ac.is_complex
    frequency = ac["frequency"].real
    assert np.allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * frequency * 1e-6), rtol=1e-6, atol=1e-9)
