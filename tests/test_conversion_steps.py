"""The step-control study's deck and its reading of a run."""

import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

import conversion_steps  # noqa: E402

DECK = """* run at ff
.include cells.spice
.param window=6 sampling=750n period=1u conversions=5
.option method=gear klu chgtol=1e-15
.control
tran 1n $&stop 0 5n
.endc
.param vdd=3.3
.end
"""


def test_reference_deck(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    text = conversion_steps.reference_deck(tmp_path / "run.sp", "reltol=5e-4", "1n", 3, "2e-9")
    assert ".param window=60 sampling=250n period=900n conversions=3\n" in text
    assert ".option method=gear klu reltol=5e-4\n" in text
    assert "tran 1n $&stop 0 1n\n" in text and "tran 1n $&stop 0 5n" not in text
    assert ".param vdd={3.3 + 2e-9}\n" in text


def test_default_charge_tolerance(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    text = conversion_steps.reference_deck(tmp_path / "run.sp", "", "1n", 5, "0")
    assert ".option method=gear klu\n" in text and "chgtol" not in text


@pytest.mark.parametrize("missing, message", [(".control", "no control block"),
                                              (".param window", "no .param line"),
                                              (".option method", "no .option line"),
                                              (".param vdd", "sets no .param vdd")])
def test_deck_that_is_not_the_conversion_deck(tmp_path, missing, message):
    (tmp_path / "run.sp").write_text(DECK.replace(missing, "* " + missing[1:]))
    with pytest.raises(conversion_steps.Refused, match=message):
        conversion_steps.reference_deck(tmp_path / "run.sp", "", "1n", 5, "0")


def test_run_that_stopped():
    output = "doAnalyses: TRAN:  Timestep too small; time = 1.29471e-06, timestep = 1.25e-21: cause unrecorded.\n"
    assert conversion_steps.outcome(output, "run.log") == "stopped at 1.2947 us"


def test_run_that_finished():
    assert conversion_steps.outcome("last_time = 4.541000e-06\n", "run.log") == "ran to 4.541 us"


@pytest.mark.parametrize("output", ["", "Unknown model type psp103va - ignored\n", "last_time = \n"])
def test_run_that_shows_neither(output):
    with pytest.raises(conversion_steps.Refused, match="neither a stop nor"):
        conversion_steps.outcome(output, "run.log")
