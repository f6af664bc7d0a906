"""Deck template tests"""

from pathlib import Path

import pytest

from liptrim.clamp import decks, evaluate
from liptrim.clamp.benches import dc, physical, powerup, pulse, ramp, release, settings, tlp, trim
from liptrim.clamp.benches import __main__ as runner
from liptrim.kit import deck

from conftest import signoff_environment

CASES = Path(__file__).resolve().parents[1] / "cases"
SETTING = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)
THRESHOLD = 0.86e-3
HEADER = '.param mismatch_factor=1\n.include "/pdk/models_tt.spice"\n'
OPTIMISER_RUNS = [("trip", 9), ("pulse", 9), ("ramp", 0), ("trip", 8), ("ramp", 9)]


def checked(text, title, includes):
    """The deck's lines, once its title, includes, control block and spacing are as a SPICE file needs."""
    lines = text.splitlines()
    assert text.endswith(".end\n") and not text.endswith("\n\n")
    assert lines[0] == f"* {title}"
    assert lines[1:1 + len(includes)] == includes
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    assert lines[-3:] == ["quit", ".endc", ".end"]
    assert not any(line != line.rstrip() for line in lines), "trailing blank on a line"
    assert "\n\n\n" not in text
    assert not any("{{" in line or "{%" in line or "{#" in line for line in lines)
    return lines


def includes(setting=SETTING):
    return [f'.include "{setting.header}"', f'.include "{setting.netlist}"']


def control(lines):
    return lines[lines.index(".control"):]


def comments(lines, start):
    return [line for line in lines if line.startswith(start)]


def measured_once(lines, names):
    for name in names:
        assert sum(line.startswith(f"meas tran {name} ") for line in lines) == 1, name


# render each deck

def test_pulse_deck_at_codes_8_and_9():
    for code, ties in ((8, ["0", "0", "0", "vdd"]), (9, ["vdd", "0", "0", "vdd"])):
        print(f"pulse deck at code {code}")
        lines = checked(pulse.deck(SETTING, THRESHOLD, code), "pulse bench of the rail clamp", includes())
        assert [line.split()[2] for line in lines if line.startswith("vtrim")] == ties
        assert lines.index("xdut vdd 0 trim0 trim1 trim2 trim3 clamp") < lines.index(".control")
        assert comments(lines, "* run ") == ["* run A, surge on the rail once it is precharged", "* run B from 0 V",
                                             "* run C on the stiff ramp"]
        assert sum(line.startswith("tran ") for line in control(lines)) == pulse.RUNS
        measured_once(control(lines), pulse.MEASURES)
        assert "vsupply supply 0 pwl(0 0 2e-05 {vdd})" in lines


@pytest.mark.parametrize("codes", [(0, 8), (0, 9), (0,)])
def test_ramp_deck_runs_each_code_in_order(codes):
    print(f"ramp deck at code(s) {codes}")
    lines = checked(ramp.ramp_deck(SETTING, codes), "power-up ramp bench of the rail clamp", includes())
    assert comments(lines, "* run at code") == [f"* run at code {code}" for code in codes]
    assert sum(line.startswith("alter etrim") for line in lines) == 4 * (len(codes) - 1)
    assert sum(line.startswith("tran 20n ") for line in lines) == len(codes)
    measured_once(control(lines), [f"{name}_{code}" for code in codes for name in ramp.POWER_UP_MEASURES])


def test_trim_analysis_deck_at_25_c():
    print("trim analysis deck at codes 0, 8 and 15 and 25 C")
    text = trim.trip_deck(SETTING, THRESHOLD, trim.TRIM_CODES, "trim analysis of the rail clamp at 25 C",
                           temp=trim.TRIM_TEMP)
    lines = checked(text, "trim analysis of the rail clamp at 25 C", includes())
    assert ".temp 25" in lines and lines.index(".temp 25") < lines.index(".control")
    assert comments(lines, "* run at code") == [f"* run at code {code}" for code in trim.TRIM_CODES]
    assert sum(line.startswith("stop when ") for line in lines) == len(trim.TRIM_CODES)
    assert lines.count("reset") == len(trim.TRIM_CODES) - 1
    measured_once(control(lines), trim.trip_names(trim.TRIM_CODES))
    assert not any("standby" in line for line in lines)


def test_trimmed_deck_runs_the_standby_after_the_trip():
    print("trimmed deck: the trip at code 9, then the standby at code 9")
    text = trim.trip_deck(SETTING, THRESHOLD, (9,), "trimmed trip and standby current of the rail clamp", standby=9)
    lines = checked(text, "trimmed trip and standby current of the rail clamp", includes())
    assert ".temp" not in text
    assert comments(lines, "* ")[-2:] == ["* run at code 9", "* standby run at code 9"]
    standby = lines[lines.index("* standby run at code 9"):]
    assert standby[1:3] == ["reset", "alter @vramp[pwl] = [ 0 0 2e-05 3.3 4e-05 3.3 5e-05 3.3 ]"]
    assert not any(line.startswith("alter etrim") for line in lines)
    measured_once(control(lines), [*trim.trip_names((9,)), *trim.STANDBY_MEASURES])


def test_standby_deck_without_a_trip():
    print("standby deck at code 8 with no trip run")
    text = trim.trip_deck(SETTING, THRESHOLD, (), "trimmed trip and standby current of the rail clamp", standby=8)
    lines = checked(text, "trimmed trip and standby current of the rail clamp", includes())
    assert "vramp rail 0 pwl(0 0 2e-05 3.3 4e-05 3.3 5e-05 3.3)" in lines
    assert not any(line.startswith(("stop ", "reset", "alter ")) for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 1
    measured_once(control(lines), trim.STANDBY_MEASURES)


def test_steps_deck_through_every_code():
    print("steps deck at codes 0 to 15")
    lines = checked(trim.trip_deck(SETTING, THRESHOLD, trim.STEP_CODES, "trim step bench of the rail clamp"),
                    "trim step bench of the rail clamp", includes())
    assert comments(lines, "* run at code") == [f"* run at code {code}" for code in trim.STEP_CODES]
    run_15 = lines[lines.index("* run at code 15"):]
    assert run_15[1:3] == ["reset", "stop when time > 2.7e-05 when i(vsense) > 0.00172"]
    assert run_15[3:7] == [f"alter etrim{bit} gain=1" for bit in range(4)]
    measured_once(control(lines), trim.trip_names(trim.STEP_CODES))


def test_dc_deck_writes_every_column():
    print("dc deck with two fingers and two inner nets")
    lines = checked(dc.dc_deck(SETTING, ["x0", "x5"], ["g", "net1"]), "DC sweep bench of the rail clamp", includes())
    assert "vtrim3 trim3 vdd 0" in lines
    assert "save v(vdd) i(vsense) v(xdut.g) v(xdut.net1) @m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[isub] " \
           "@m.xdut.x5.msky130_fd_pr__nfet_g5v0d10v5[isub]" in lines
    assert control(lines)[-4:-3] == ["wrdata sweep.dat v(vdd) i(vsense) v(xdut.g) v(xdut.net1) body"]


def test_optimiser_deck_runs_every_kind_in_order():
    print(f"optimiser deck for {OPTIMISER_RUNS}")
    text, names = evaluate.deck(HEADER, "clamp.spice", 125.0, THRESHOLD, OPTIMISER_RUNS, title="optimiser runs at tt_hot")
    lines = checked(text, "optimiser runs at tt_hot", HEADER.splitlines() + [".temp 125", '.include "clamp.spice"'])
    assert comments(lines, "* ")[-5:] == [f"* {kind} at code {code}" for kind, code in OPTIMISER_RUNS]
    assert sum(line.startswith("tran ") for line in lines) == evaluate.analysis_count(OPTIMISER_RUNS)
    measured_once(control(lines), names)
    assert sum(line.startswith("meas tran ") for line in lines) == len(names)


def test_macro_lines_of_the_clamp_pins():
    print("trim pin lines of code 9")
    assert decks.macro_lines("clamp.sp.j2", "sources", (1, 0, 0, 1)) == [
        "etrim0 trim0 0 vdd 0 1", "etrim1 trim1 0 vdd 0 0", "etrim2 trim2 0 vdd 0 0", "etrim3 trim3 0 vdd 0 1"]
    assert settings.trim_lines(9)[0] == "vtrim0 trim0 vdd 0"
    assert evaluate.trim_alters(9)[3] == "alter etrim3 gain=1"


@pytest.mark.parametrize("value, text", [(2.5e-05, "2.5e-05"), (1e-12, "1e-12"), (0.000525, "0.000525"),
                                         (1.2345678, "1.23457"), (25.0, "25"), (0, "0")])
def test_numbers_keep_six_digits(value, text):
    print(f"{value!r} written as {text}")
    assert deck.number(value) == text


# report the faults

def captured(monkeypatch, module, write):
    """The template name and values that one deck function hands to the renderer."""
    calls = []

    def keep(name, **values):
        calls.append((name, values))
        return decks.render(name, **values)

    monkeypatch.setattr(module, "render", keep)
    write()
    monkeypatch.undo()
    assert len(calls) == 1
    return calls[0]


PROBED = physical.Probes(("s", "x"), True, ())

WRITERS = {
    "pulse": (pulse, lambda: pulse.deck(SETTING, THRESHOLD, 9, probes=["s", "x"],
                                        surge_probes=physical.Probes(("s",), True, ()), fresh=True)),
    "ramp": (ramp, lambda: ramp.ramp_deck(SETTING, (0, 9), PROBED)),
    "trip": (trim, lambda: trim.trip_deck(SETTING, THRESHOLD, (0, 9), "trips", temp=25.0, standby=8, probed=PROBED)),
    "pulsed_iv": (tlp, lambda: tlp.deck(SETTING, probed=physical.Probes(("s",), True, ()))),
    "release": (release, lambda: release.release_deck(SETTING, 9, 3.9, physical.Probes(("s",), True, ()))),
    "power_up": (powerup, lambda: powerup.deck(SETTING, ["@m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[id]"], 2e-6, PROBED)),
    "dc": (dc, lambda: dc.dc_deck(SETTING, ["x0"], ["g"])),
    "optimiser": (evaluate, lambda: evaluate.deck(HEADER, "clamp.spice", 25.0, THRESHOLD, OPTIMISER_RUNS)),
}


@pytest.mark.parametrize("writer", sorted(WRITERS))
def test_every_missing_value_is_named(monkeypatch, writer):
    name, values = captured(monkeypatch, *WRITERS[writer])
    print(f"{name} without each of its {len(values)} values")
    for missing in values:
        with pytest.raises(deck.DeckError) as error:
            decks.render(name, **{key: value for key, value in values.items() if key != missing})
        assert name in str(error.value) and f"'{missing}'" in str(error.value)


def test_missing_template_is_named():
    print("rendering a template that does not exist")
    with pytest.raises(deck.DeckError, match=r"no deck template pulse_old\.sp\.j2 in .*decks"):
        decks.render("pulse_old.sp.j2", threshold=THRESHOLD)
    with pytest.raises(deck.DeckError, match=r"no deck template pulse_old\.sp\.j2"):
        decks.macro_lines("pulse_old.sp.j2", "tied", (0, 0, 0, 1))


def test_missing_include_is_named(tmp_path, monkeypatch):
    print("rendering a template whose macro file is missing")
    (tmp_path / "pulse.sp.j2").write_text('* pulse\n{% import "clamp.sp.j2" as clamp %}\n.end\n')
    monkeypatch.setattr(decks, "TEMPLATES", deck.Templates(tmp_path))
    with pytest.raises(deck.DeckError, match=r"deck pulse\.sp\.j2: no template clamp\.sp\.j2 in "):
        decks.render("pulse.sp.j2")


def test_missing_macro_is_named():
    print("asking for a macro that the clamp file lacks")
    with pytest.raises(deck.DeckError, match="clamp.sp.j2 has no macro ties"):
        decks.macro_lines("clamp.sp.j2", "ties", (0, 0, 0, 1))


def test_broken_template_is_named(tmp_path, monkeypatch):
    print("rendering a template with an unclosed loop")
    (tmp_path / "ramp.sp.j2").write_text("* ramp\n{% for code in codes %}\n* run at code {{ code }}\n.end\n")
    monkeypatch.setattr(decks, "TEMPLATES", deck.Templates(tmp_path))
    with pytest.raises(deck.DeckError, match=r"deck ramp\.sp\.j2 line \d+"):
        decks.render("ramp.sp.j2", codes=[0])


def test_bench_exits_nonzero_without_its_templates(tmp_path, monkeypatch, capsys):
    print("pulse bench with an empty template folder")
    monkeypatch.setattr(decks, "TEMPLATES", deck.Templates(tmp_path / "none"))
    for name, value in signoff_environment(tmp_path / "run").items():
        monkeypatch.setenv(name, value)
    assert runner.main(["pulse"]) == 1
    assert "pulse: no deck template trip.sp.j2" in capsys.readouterr().err


def test_optimiser_without_its_templates_is_a_setup_fault(tmp_path, monkeypatch):
    print("optimiser deck and trim alters with an empty template folder")
    monkeypatch.setattr(decks, "TEMPLATES", deck.Templates(tmp_path))
    with pytest.raises(evaluate.SetupError, match=r"no deck template optimiser\.sp\.j2"):
        evaluate.deck(HEADER, "clamp.spice", 25.0, THRESHOLD, OPTIMISER_RUNS)
    with pytest.raises(evaluate.SetupError, match=r"no deck template clamp\.sp\.j2"):
        evaluate.trim_alters(8)


def test_optimiser_refuses_a_bad_run_before_rendering(tmp_path, monkeypatch):
    print("unknown run kind and code out of range, with an empty template folder")
    monkeypatch.setattr(decks, "TEMPLATES", deck.Templates(tmp_path))
    with pytest.raises(evaluate.EvaluateError, match="unknown run 'sweep'"):
        evaluate.deck(HEADER, "clamp.spice", 25.0, THRESHOLD, [("trip", 8), ("sweep", 8)])
    with pytest.raises(evaluate.EvaluateError, match="outside 0 to 15"):
        evaluate.deck(HEADER, "clamp.spice", 25.0, THRESHOLD, [("trip", 16)])
