import gzip
import os
import subprocess
import sys

import pytest

from conftest import one_line_error, run_lacis, written_cases

RULES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return written_cases(tmp_path_factory, "make_rule_cases.py")


def check(folder, name, *args):
    result = run_lacis("check", "rules", str(folder / f"{name}.gds"), *args, cwd=folder)
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    summaries = {line.split(":")[0]: line for line in lines if line.split(":")[0] in RULES}
    assert list(summaries) == RULES
    assert lines[-len(RULES) - 1:-1] == list(summaries.values())
    failed = sum("FAIL" in line for line in summaries.values())
    verdict = f"{failed} of {len(RULES)} rules fail" if failed else f"all {len(RULES)} rules pass"
    assert lines[-1].endswith(": " + verdict)
    return result.returncode, lines[:-len(RULES) - 1], summaries




# wide-metal spacing

SPACING_PAST = [
    ("m1e_past", "M1.e Metal1", "space 0.215 um, limit 0.22 um (run 1.010 um beside a line wider than 0.3 um)"),
    ("m1e_wide_pair", "M1.e Metal1", "space 0.215 um, limit 0.22 um (run 1.010 um beside a line wider than 0.3 um)"),
    ("m1e_notch", "M1.e Metal1", "space 0.215 um, limit 0.22 um (run 1.010 um beside a line wider than 0.3 um)"),
    *[(f"m{n}e_past", f"M{n}.e Metal{n}", "space 0.235 um, limit 0.24 um (run 1.010 um beside a line wider than 0.39 um)")
      for n in range(2, 6)],
    *[(f"m{n}f_past", f"M{n}.f Metal{n}", "space 0.590 um, limit 0.6 um (run 10.100 um beside a line wider than 10 um)")
      for n in range(1, 6)],
    ("tm2br_past", "TM2.bR TopMetal2", "space 4.950 um, limit 5 um (run 50.500 um beside a line wider than 5 um)"),
]


@pytest.mark.parametrize("name, where, words", SPACING_PAST)
def test_spacing_just_past(cases, name, where, words):
    status, lines, summaries = check(cases, name)
    assert status == 1
    assert len(lines) == 1
    assert lines[0].startswith(where + " at (") and lines[0].endswith(words)
    rule = where.split()[0]
    assert summaries[rule] == f"{rule}: FAIL, 1 violation"
    assert all(line.endswith("pass, 0 violations") for key, line in summaries.items() if key not in (rule, "LU.b"))


SPACING_INSIDE = [
    "m1e_width_030", "m1e_space_022", "m1e_run_099", "m1e_run_100", "m1e_pin_only",
    *[f"m{n}e_{what}" for n in range(2, 6) for what in ("width_039", "space_024", "run_099", "run_100")],
    *[f"m{n}f_{what}" for n in range(1, 6) for what in ("space_060", "width_100", "run_100")],
    "tm2br_space_500", "tm2br_run_495", "tm2br_run_500", "tm2br_width_500",
]


@pytest.mark.parametrize("name", SPACING_INSIDE)
def test_spacing_just_inside(cases, name):
    status, lines, summaries = check(cases, name)
    assert (status, lines) == (0, [])
    assert all(line.endswith("pass, 0 violations") for key, line in summaries.items() if key != "LU.b")


# a stepped neighbour: the closest step is reported, whichever end of the run it lies at
@pytest.mark.parametrize("name, y", [("m1e_near_first", "1.505"), ("m1e_near_last", "2.515")])
def test_closest_step_in_both_orders(cases, name, y):
    status, lines, summaries = check(cases, name)
    assert status == 1
    assert lines == [f"M1.e Metal1 at (0.413, {y}) um: space 0.205 um, limit 0.22 um "
                     "(run 1.010 um beside a line wider than 0.3 um)"]
    assert summaries["M1.e"] == "M1.e: FAIL, 1 violation"


def test_place_is_given_in_the_top_cell(cases):
    status, lines, _ = check(cases, "m1e_in_child")
    assert status == 1
    assert lines[0].startswith("M1.e Metal1 at (100.41") and "51.505) um: space 0.215 um" in lines[0]


def test_whole_report(cases):
    status, lines, summaries = check(cases, "m1e_past")
    assert status == 1
    assert lines == ["M1.e Metal1 at (0.417, 1.505) um: space 0.215 um, limit 0.22 um "
                     "(run 1.010 um beside a line wider than 0.3 um)"]
    assert list(summaries.values()) == ["LU.b: pass, no N+ area", "M1.e: FAIL, 1 violation"] + [
        f"{rule}: pass, 0 violations" for rule in RULES[2:]]


# LU.b

LATCHUP = [
    ("lub_19_9", 0, [], "pass, worst distance 19.900 um of 20 um"),
    ("lub_20_1", 1, ["LU.b Activ at (21.100, 1.000) um: N+ 20.100 um from the nearest substrate tie, limit 20 um"],
     "FAIL, 1 N+ area beyond 20 um, worst distance 20.100 um of 20 um"),
    ("lub_strip_19_9", 0, [], "pass, worst distance 19.900 um of 20 um"),
    ("lub_strip_20_1", 1, ["LU.b Activ at (21.100, "], "FAIL, 1 N+ area beyond 20 um, worst distance 20.100 um of 20 um"),
    ("lub_pass_far_last", 0, [], "pass, worst distance 17.300 um of 20 um"),
    ("lub_pass_far_first", 0, [], "pass, worst distance 17.300 um of 20 um"),
    ("lub_fail_far_last", 1, ["LU.b Activ at (-23.000, 0.000) um: N+ 23.000 um", "LU.b Activ at (21.500, 1.000) um: N+ 20.500 um"],
     "FAIL, 2 N+ areas beyond 20 um, worst distance 23.000 um of 20 um"),
    ("lub_fail_far_first", 1, ["LU.b Activ at (-20.500, 0.000) um: N+ 20.500 um", "LU.b Activ at (24.000, 1.000) um: N+ 23.000 um"],
     "FAIL, 2 N+ areas beyond 20 um, worst distance 23.000 um of 20 um"),
    ("lub_no_tie", 1, ["LU.b Activ at (0.500, 0.500) um: N+ area with no substrate tie in the cell"],
     "FAIL, 1 N+ area and no substrate tie in the cell"),
    ("lub_no_activ", 0, [], "pass, no N+ area"),
    ("lub_well_tap", 0, [], "pass, worst distance 10.000 um of 20 um"),
    ("lub_pfet_in_well", 1, ["LU.b Activ at (25.000, 1.000) um: N+ 24.000 um"],
     "FAIL, 1 N+ area beyond 20 um, worst distance 24.000 um of 20 um"),
]


@pytest.mark.parametrize("name, expected, starts, summary", LATCHUP)
def test_latchup(cases, name, expected, starts, summary):
    status, lines, summaries = check(cases, name)
    assert status == expected
    assert len(lines) == len(starts)
    for line, start in zip(lines, starts):
        assert line.startswith(start), line
    assert summaries["LU.b"] == "LU.b: " + summary


# inputs that cannot be judged

def test_missing_file(lacis):
    line = one_line_error(lacis("check", "rules", "nothing.gds"))
    assert line == "lacis: error: nothing.gds: no such file"
    line = one_line_error(lacis("check", "rules", "."))
    assert line == "lacis: error: .: a folder, not a GDS file"


def test_garbled_file(lacis, cases):
    whole = (cases / "m1e_past.gds").read_bytes()
    (lacis.folder / "cut.gds").write_bytes(whole[:len(whole) // 2])
    line = one_line_error(lacis("check", "rules", "cut.gds"))
    assert line.startswith("lacis: error: cut.gds: unreadable GDS: Unexpected end-of-file")


def test_compressed_file_is_judged(lacis, cases):
    with gzip.open(lacis.folder / "m1e_past.gds.gz", "wb") as handle:
        handle.write((cases / "m1e_past.gds").read_bytes())
    result = lacis("check", "rules", "m1e_past.gds.gz")
    assert result.returncode == 1
    assert "M1.e: FAIL, 1 violation" in result.stdout.splitlines()


def test_text_file(lacis):
    (lacis.folder / "notes.gds").write_text("Metal1 8 0\n")
    assert one_line_error(lacis("check", "rules", "notes.gds")) == "lacis: error: notes.gds: not a GDS file"


def test_file_without_a_cell(cases):
    line = one_line_error(run_lacis("check", "rules", "no_cell.gds", cwd=cases))
    assert line == "lacis: error: no_cell.gds: the GDS holds no cell"


@pytest.mark.parametrize("name", ["empty_cell", "other_layers"])
def test_nothing_to_judge(cases, name):
    line = one_line_error(run_lacis("check", "rules", f"{name}.gds", cwd=cases))
    assert line.startswith(f"lacis: error: {name}.gds: {name} has no shapes on any layer that the rules judge")


def test_two_top_cells(cases):
    line = one_line_error(run_lacis("check", "rules", "two_tops.gds", cwd=cases))
    assert line == "lacis: error: two_tops.gds: several top cells (broken, clean); choose one with --cell"
    line = one_line_error(run_lacis("check", "rules", "two_tops.gds", "--cell", "other", cwd=cases))
    assert line == "lacis: error: two_tops.gds: no cell 'other'"
    assert check(cases, "two_tops", "--cell", "broken")[0] == 1
    assert check(cases, "two_tops", "--cell", "clean")[0] == 0


# the kit's own deck on the same case

def test_kit_deck_also_fails_the_m1e_case(cases, tmp_path):
    deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    result = subprocess.run([sys.executable, deck, f"--path={cases / 'm1e_past.gds'}", "--table=metal1",
                             f"--run_dir={tmp_path}", "--no_density"], capture_output=True, text=True, timeout=300)
    reports = [name for name in os.listdir(tmp_path) if name.endswith(".lyrdb")]
    assert len(reports) == 1, result.stdout + result.stderr
    report = (tmp_path / reports[0]).read_text()
    assert report.count("<category>'M1.e'</category>") == 1
    assert "<category>'M1.b'</category>" not in report
