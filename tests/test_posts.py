"""Bench post-processing on logs written here"""

import numpy as np
import pytest

from mellow_sar import dc_post, linearity, logs, sampler_post


def write_log(folder, lines):
    (folder / "run.log").write_text("ngspice log\n" + "\n".join(lines) + "\nend\n")


def conversion_lines(codes=None):
    volts = [-1.128, -0.85, -0.52, -0.14, 0.08, 0.43, 0.77, 1.128]
    codes = codes or [int(v / linearity.LSB_V + 512) for v in volts]
    return [f"conversion {index + 1} {vin} {code}" for index, (vin, code) in enumerate(zip(volts, codes))]


def test_dc_post_prints_figures(tmp_path, capsys):
    write_log(tmp_path, conversion_lines())
    assert dc_post.main(["--folder", str(tmp_path), "--conversions", "8"]) == 0
    printed = capsys.readouterr().out
    assert "code_error_lsb = " in printed
    assert float(printed.split("code_error_lsb = ")[1].split()[0]) <= 0.5


def test_dc_post_fails_on_a_missing_conversion(tmp_path, capsys):
    write_log(tmp_path, conversion_lines()[:-1])
    assert dc_post.main(["--folder", str(tmp_path), "--conversions", "8"]) == 1
    assert "Error:" in capsys.readouterr().out


def test_dc_post_fails_on_a_garbled_line(tmp_path, capsys):
    lines = conversion_lines()
    lines[3] = "conversion 4 -0.14 nan?"
    write_log(tmp_path, lines)
    assert dc_post.main(["--folder", str(tmp_path), "--conversions", "8"]) == 1


def test_dc_post_fails_without_a_log(tmp_path, capsys):
    assert dc_post.main(["--folder", str(tmp_path), "--conversions", "8"]) == 1


def test_sampler_post_prints_sfdr(tmp_path, capsys):
    index = np.arange(64)
    record = 1.07 * np.sin(2 * np.pi * 31 * index / 64) + 1.07e-3 * np.sin(2 * np.pi * 93 * index / 64)
    write_log(tmp_path, [f"held {k} {value:.9f}" for k, value in enumerate(record)])
    assert sampler_post.main(["--folder", str(tmp_path), "--samples", "64"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("sfdr_db = ")[1].split()[0]) == pytest.approx(60.0, abs=0.05)


def test_records_reject_a_repeated_index():
    with pytest.raises(logs.LogError):
        logs.records("held 1 0.5\nheld 1 0.6\n", "held", 1)


def test_records_reject_a_skipped_index():
    with pytest.raises(logs.LogError):
        logs.records("held 1 0.5\nheld 3 0.6\n", "held", 1)


def test_records_ignore_other_lines():
    assert logs.records("heldover = 3\nheld 0 0.5\nxheld 1 2\n", "held", 1) == {0: [0.5]}
