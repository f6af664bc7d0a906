"""Shared test fixtures"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import __main__ as runner

CASES = Path(__file__).parent / "cases"


def signoff_environment(folder, netlist=CASES / "clamp_standin.spice", temp="25"):
    return {"SIGNOFF_HEADER": str(CASES / "header_standin.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": "3.3"}


def _printer(case):
    return f"cat {CASES / case}" if case else "exit 0"


@pytest.fixture
def bench_on_log(tmp_path, monkeypatch, capsys):
    """Run a bench with an ngspice that only prints stored logs (or nothing), giving status, out and err.

    The bench's own deck gets the log case, and the trim analysis at 25 C (calibrate.sp) gets the log
    calibrate, by default the trim log at tt. The pulse bench's stiff ramp gets the log stiff, and every
    repeat of a run with Gear integration (a deck named *_gear.sp) the log gear.
    """
    def run(name, case, temp="25", calibrate="trim_good.txt", stiff="pulse_stiff_good.txt", gear=None,
            netlist=CASES / "clamp_standin.spice"):
        print(f"{name} bench on {case}, trim analysis on {calibrate}, stiff ramp on {stiff}, repeat on {gear}")
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        (folder / "ngspice").write_text(f'#!/bin/sh\ncase "$2" in\n'
                                        f'calibrate.sp) {_printer(calibrate)} ;;\n'
                                        f'*_gear.sp) {_printer(gear)} ;;\n'
                                        f'*_stiff.sp) {_printer(stiff)} ;;\n'
                                        f'*) {_printer(case)} ;;\nesac\n')
        (folder / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
        for key, value in signoff_environment(tmp_path / "run", netlist, temp).items():
            monkeypatch.setenv(key, value)
        status = runner.main([name])
        out, err = capsys.readouterr()
        return status, out, err
    return run
