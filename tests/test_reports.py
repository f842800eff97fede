import importlib.util
import os
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cpu_times_known_answer(tmp_path):
    cpu_times = load("cpu_times")
    command = tmp_path / "tdc" / "tt"
    command.mkdir(parents=True)
    (command / "command.log").write_text("code_error_lsb = 0\n# cpu seconds: 120.0\n")
    for index, span in enumerate((10, 30)):
        run = tmp_path / "comp" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text("deck\n")
        (run / "run.log").write_text("log\n")
        os.utime(run / "run.sp", (1000, 1000))
        os.utime(run / "run.log", (1000 + span, 1000 + span))
    assert cpu_times.bench_seconds(tmp_path / "tdc") == (120.0, 1)
    assert cpu_times.bench_seconds(tmp_path / "comp") == (40.0, 2)


def test_cpu_times_missing_line_fails(tmp_path):
    cpu_times = load("cpu_times")
    run = tmp_path / "tdc" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("code_error_lsb = 0\n")
    with pytest.raises(ValueError):
        cpu_times.bench_seconds(tmp_path / "tdc")
    (run / "command.log").unlink()
    with pytest.raises(ValueError):
        cpu_times.bench_seconds(tmp_path / "tdc")


def test_tdc_table(tmp_path, capsys):
    tdc_table = load("tdc_table")
    log = tmp_path / "command.log"
    log.write_text("# interval_0: interval 0.2344 ns code 16 valid 1 over 0\n"
                   "# after_range: interval 16.5000 ns code 255 valid 0 over 1\n")
    assert tdc_table.main(log) == 0
    out = capsys.readouterr().out
    assert "| interval_0 | 0.2344 | 16 | 1 | 0 |" in out
    assert "| after_range | 16.5000 | 255 | 0 | 1 |" in out
    log.write_text("code_error_lsb = 0\n")
    assert tdc_table.main(log) == 1


def test_transfer_plot_reader(tmp_path):
    spec = importlib.util.spec_from_file_location("plot_transfer", BENCHES.parent / "doc" / "plot_transfer.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    log = tmp_path / "command.log"
    log.write_text("# interval_1: interval 2.0469 ns code 45 valid 1 over 0\n"
                   "# interval_0: interval 0.2344 ns code 16 valid 1 over 0\n"
                   "# after_range: interval 16.5000 ns code 255 valid 0 over 1\n"
                   "offset_ps = -796.88\n")
    rows, offset = plot.read(log)
    assert rows == [(0.2344, 16), (2.0469, 45)]
    assert offset == pytest.approx(-0.79688)
    log.write_text("# interval_0: interval 0.2344 ns code 16 valid 1 over 0\n")
    with pytest.raises(ValueError):
        plot.read(log)
