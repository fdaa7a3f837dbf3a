import random

import pytest

from conftest import one_line_error, written_cases


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return written_cases(tmp_path_factory, "make_ring_cases.py")


def ring_lines(result):
    return [line for line in result.stdout.splitlines() if " ring at " in line]




def test_closed_ptap_ring(lacis, cases):
    result = lacis("check", "ring", str(cases / "ptap_closed.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "ptap ring at (0, 0; 20, 20) um: diffusion closed, metal closed, 214 contacts: closed",
        "TOP: 1 tap ring, all closed: pass",
    ]


def test_ring_in_two_abutting_pieces_is_closed(lacis, cases):
    result = lacis("check", "ring", str(cases / "ptap_abutting.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert ring_lines(result)[0].endswith("diffusion closed, metal closed, 213 contacts: closed")


def test_closed_ntap_ring(lacis, cases):
    result = lacis("check", "ring", str(cases / "ntap_closed.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert ring_lines(result) == [
        "ntap ring at (0, 0; 10, 10) um: diffusion closed, metal closed, 102 contacts: closed"]


@pytest.mark.parametrize("case, words", [
    ("ptap_gap.gds", "diffusion open, 213 contacts: open"),
    ("ptap_metal_cut.gds", "diffusion closed, metal cut, 213 contacts: open"),
    ("ptap_no_contact.gds", "diffusion closed, metal closed, no contacts: not contacted"),
    ("ptap_square.gds", "diffusion open, 1 contact: open"),
])
def test_ring_that_fails(lacis, cases, case, words):
    result = lacis("check", "ring", str(cases / case))
    assert result.returncode == 1, result.stdout + result.stderr
    [line] = ring_lines(result)
    assert line.endswith(words)
    assert result.stdout.splitlines()[-1] == "TOP: 1 tap ring, 1 not closed: fail"


@pytest.mark.parametrize("case, ptap, ntap", [
    ("nested_inner_open.gds", "metal closed, 214 contacts: closed", "diffusion open, 123 contacts: open"),
    ("nested_outer_open.gds", "diffusion open, 213 contacts: open", "metal closed, 124 contacts: closed"),
])
def test_nested_rings_name_the_open_one(lacis, cases, case, ptap, ntap):
    result = lacis("check", "ring", str(cases / case))
    assert result.returncode == 1, result.stdout + result.stderr
    outer, inner = ring_lines(result)
    assert outer.startswith("ptap ring at (0, 0; 20, 20) um: ") and outer.endswith(ptap)
    assert inner.startswith("ntap ring at (4, 4; 16, 16) um: ") and inner.endswith(ntap)


def test_nested_rings_both_closed(lacis, cases):
    result = lacis("check", "ring", str(cases / "nested_closed.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(ring_lines(result)) == 2


def test_cell_without_a_ring(lacis, cases):
    result = lacis("check", "ring", str(cases / "no_ring.gds"))
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["TOP: no ptap or ntap diffusion, no ring to judge: fail"]


def test_capacitor_array_has_no_ring(lacis):
    assert lacis("tile", "cdac", "--bits", "8", "--diff", "--out", "arr").returncode == 0
    result = lacis("check", "ring", "arr/cdac8.gds")
    assert result.returncode == 1, result.stderr
    assert "no ring to judge" in result.stdout


def test_top_cell_choice(lacis, cases):
    line = one_line_error(lacis("check", "ring", str(cases / "two_tops.gds")))
    assert "several top cells (OTHER, TOP); choose one with --cell" in line
    assert lacis("check", "ring", str(cases / "two_tops.gds"), "--cell", "TOP").returncode == 0
    assert lacis("check", "ring", str(cases / "two_tops.gds"), "--cell", "OTHER").returncode == 1
    line = one_line_error(lacis("check", "ring", str(cases / "two_tops.gds"), "--cell", "NOPE"))
    assert "no cell 'NOPE'" in line


def test_gds_without_a_cell(lacis, cases):
    assert "holds no cell" in one_line_error(lacis("check", "ring", str(cases / "no_cell.gds")))


def test_missing_file(lacis):
    assert "nothing.gds: no such file" in one_line_error(lacis("check", "ring", "nothing.gds"))


@pytest.mark.parametrize("garble, words", [
    ("text", "not a GDS file"),
    ("random", "not a GDS file"),
    ("truncated", "unreadable GDS"),
])
def test_garbled_gds(lacis, cases, garble, words):
    good = (cases / "ptap_closed.gds").read_bytes()
    data = {
        "text": b"ptap ring, closed\n",
        "random": bytes(random.Random(7).randrange(256) for _ in range(2000)),
        "truncated": good[: len(good) // 2],
    }[garble]
    (lacis.folder / "bad.gds").write_bytes(data)
    assert words in one_line_error(lacis("check", "ring", "bad.gds"))
