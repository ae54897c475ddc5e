import shutil

import numpy as np
import pytest

from conftest import CASES, post
from euclna.wrdata import SimulatorOutputError, read

NAMES = ["v(a)", "v(b)"]


def write(folder, text, name="out.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_complex_columns(tmp_path):
    path = write(tmp_path, " frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3 4\n 2e9 5 6 7 8\n")
    frequency, vectors = read(path, NAMES)
    assert list(frequency) == [1e9, 2e9]
    assert list(vectors["v(a)"]) == [1 + 2j, 5 + 6j]
    assert list(vectors["v(b)"]) == [3 + 4j, 7 + 8j]


def test_real_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    time, vectors = read(path, NAMES, scale="time", complex_values=False)
    assert list(time) == [0, 1e-9]
    assert list(vectors["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text, complaint", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (" frequency v(a) v(a) v(b) v(b)\n", "no data"),
    (" 1e9 1 2 3 4\n", "no header"),
    (" frequency v(a) v(a) frequency v(b) v(b)\n 1e9 1 2 1e9 3 4\n", "columns"),
    (" frequency v(a) v(a)\n 1e9 1 2\n", "columns"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3\n", "line 2 has 4 columns"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3 4 5\n", "line 2 has 6 columns"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3 x4\n", "line 2 is garbled"),
    (" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3 nan\n", "not finite"),
    (" frequency v(a) v(a) v(b) v(b)\n 2e9 1 2 3 4\n 1e9 1 2 3 4\n", "more than one sweep"),
])
def test_bad_files(tmp_path, text, complaint):
    path = write(tmp_path, text)
    with pytest.raises(SimulatorOutputError, match=complaint) as error:
        read(path, NAMES)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(SimulatorOutputError, match="missing"):
        read(tmp_path / "absent.txt", NAMES)


def test_truncated_case(tmp_path):
    with pytest.raises(SimulatorOutputError, match="line 3 has 6 columns"):
        read(CASES / "sparam_truncated.txt", ["v(drive1)", "v(rfin)", "v(rfout)", "v(drive2)"])


# post scripts fail with a reason and print no figure

def expect_failure(bench, folder, reason):
    code, figures, output = post(bench, folder)
    assert code != 0
    assert figures == {}
    assert reason in output


@pytest.mark.parametrize("bench, files", [("sparam", ["sparam_port1.txt", "sparam_port2.txt"]), ("noise", ["noise.txt"])])
def test_post_without_output(tmp_path, bench, files):
    expect_failure(bench, tmp_path, f"{files[0]} is missing")
    for name in files:
        (tmp_path / name).write_text("")
    expect_failure(bench, tmp_path, f"{files[0]} is empty")


def test_sparam_post_on_a_truncated_file(tmp_path):
    for name in ("sparam_port1.txt", "sparam_port2.txt"):
        shutil.copy(CASES / "sparam_truncated.txt", tmp_path / name)
    expect_failure("sparam", tmp_path, "line 3 has 6 columns")


def test_noise_post_on_a_garbled_file(tmp_path):
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise.txt")
    expect_failure("noise", tmp_path, "line 2 is garbled")


def test_noise_post_off_the_band_centre(tmp_path):
    write(tmp_path, " frequency inoise_spectrum\n 2.4e10 1e-9\n", "noise.txt")
    expect_failure("noise", tmp_path, "no point at 2.4125e+10")


def test_post_without_a_run_folder(tmp_path):
    expect_failure("noise", tmp_path / "absent", "does not exist")


def test_noise_post_reads_a_good_file(tmp_path):
    # 4 k T0 50 ohm of input noise doubles the noise power, 3.0103 dB
    density = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    write(tmp_path, f" frequency inoise_spectrum\n 2.4125e10 {density:.9e}\n", "noise.txt")
    code, figures, output = post("noise", tmp_path)
    assert code == 0, output
    assert figures == {"nf_db": pytest.approx(10 * np.log10(2), abs=1e-4)}


def test_post_prints_nothing_when_a_figure_is_not_finite(tmp_path, capsys, monkeypatch):
    from euclna import post as script
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        script.main("euclna.test", lambda folder: {"good": 1.0, "bad": float("nan")})
    assert stop.value.code != 0 and "bad came out as nan" in str(stop.value.code)
    assert capsys.readouterr().out == ""
