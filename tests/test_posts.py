"""Bench post-processing on logs written here"""

from pathlib import Path

import numpy as np
import pytest

from mellow_sar import dc_post, linearity, logs, sampler_post

ROOT = Path(__file__).resolve().parent.parent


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


def sampler_lines(droops=None):
    index = np.arange(64)
    record = 1.07 * np.sin(2 * np.pi * 31 * index / 64) + 1.07e-3 * np.sin(2 * np.pi * 93 * index / 64)
    droops = droops if droops is not None else [1e-5] * 64
    held = [f"held {k + 2} {value:.9f}" for k, value in enumerate(record)]
    return held + [f"droop {k + 2} {value:.6e}" for k, value in enumerate(droops)]


def test_sampler_post_prints_sfdr(tmp_path, capsys):
    write_log(tmp_path, sampler_lines())
    assert sampler_post.main(["--folder", str(tmp_path), "--samples", "64"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("sfdr_db = ")[1].split()[0]) == pytest.approx(60.0, abs=0.05)


def test_sampler_post_prints_worst_droop(tmp_path, capsys):
    droops = [1e-5] * 64
    droops[17] = 1.172e-4
    write_log(tmp_path, sampler_lines(droops))
    assert sampler_post.main(["--folder", str(tmp_path), "--samples", "64"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("droop_lsb = ")[1].split()[0]) == pytest.approx(0.05, abs=1e-4)


def test_sampler_post_fails_on_a_missing_droop(tmp_path, capsys):
    write_log(tmp_path, sampler_lines()[:-1])
    assert sampler_post.main(["--folder", str(tmp_path), "--samples", "64"]) == 1
    assert "Error:" in capsys.readouterr().out


def test_sampler_post_fails_on_a_failed_measure(tmp_path, capsys):
    droops = [1e-5] * 64
    droops[40] = 1e3
    write_log(tmp_path, sampler_lines(droops))
    assert sampler_post.main(["--folder", str(tmp_path), "--samples", "64"]) == 1
    assert "Error:" in capsys.readouterr().out


def sampler_devices():
    devices = []
    for line in (ROOT / "spice" / "sar_sampler.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5]:
            devices.append((words[0], words[1:5]))
    return devices


def test_sampler_bench_checks_every_terminal_pair():
    bench = (ROOT / "benches" / "sampler_sfdr.sp").read_text()
    devices = sampler_devices()
    assert len(devices) > 10
    missing = []
    for side, vin, vout in (("xsp", "vinp", "top_p"), ("xsn", "vinn", "top_n")):
        ports = {"vin": vin, "vout": vout, "sample": "sample", "sample_b": "sample_b", "vdd": "vdd", "vss": "vss"}
        for name, (drain, gate, source, _) in devices:
            for figure, first, second in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
                nodes = [f"v({ports[node]})" if node in ports else f"v({side}.{node})" for node in (first, second)]
                line = f"let {figure}_max_v = max({figure}_max_v, vecmax(abs({nodes[0]} - {nodes[1]})))"
                if line not in bench:
                    missing.append(f"{side}.{name} {figure}")
    assert not missing, f"sampler_sfdr does not check {missing}"


def test_records_reject_a_repeated_index():
    with pytest.raises(logs.LogError):
        logs.records("held 1 0.5\nheld 1 0.6\n", "held", 1)


def test_records_reject_a_skipped_index():
    with pytest.raises(logs.LogError):
        logs.records("held 1 0.5\nheld 3 0.6\n", "held", 1)


def test_records_ignore_other_lines():
    assert logs.records("heldover = 3\nheld 0 0.5\nxheld 1 2\n", "held", 1) == {0: [0.5]}
