"""Two cases of the second plan review, shown on small ideal networks in ngspice (test decks only)."""

import re
import subprocess

import pytest

DECK = """* {title}
{body}
.options noinit
.control
tran 1n 3u
let probe = {expr}
meas tran {name} find probe at=2.9u
quit
.endc
.end
"""


def measure(tmp_path, name, expr, body):
    path = tmp_path / f"{name}.sp"
    path.write_text(DECK.format(title=name, name=name, expr=expr, body=body))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120,
                            env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = re.findall(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return float(found[0])


# top plate T samples VIN until 1 us, then the DAC bottom plate B steps by 1 V at 2 us
SAMPLED = """VIN in 0 dc {vin}
VCK ck 0 pwl 0 1 1u 1 1.001u 0
S1 in t ck 0 sample
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e15
VB b 0 pwl 0 0 2u 0 2.001u 1
CA t b 1p
CP t 0 {cp}
"""


def top_after(tmp_path, vin, cp):
    return measure(tmp_path, "vtop", "v(t)", SAMPLED.format(vin=vin, cp=cp))


def test_case5_residue_follows_the_input_one_for_one(tmp_path):
    # alpha = 1 / 1.15 = 0.870; the input moves the residue with slope 1, the DAC step with alpha
    low, high = top_after(tmp_path, 0.5, "0.15p"), top_after(tmp_path, 0.6, "0.15p")
    assert (high - low) / 0.1 == pytest.approx(1.0, abs=1e-3)
    step = low - 0.5
    assert step == pytest.approx(1 / 1.15, abs=1e-3)


CROSS = """VCK ck 0 pwl 0 1 1u 1 1.001u 0
S1 tp cm ck 0 sample
S2 tn cm ck 0 sample
VCM cm 0 dc 1.0
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e15
VB bp 0 pwl 0 0 2u 0 2.001u 1
* P-side bit: 32 units of 10 fF to its own top plate, 0.58 unit to the other side's
CK bp tp 320f
CX bp tn 5.8f
* rest of each side's array to ground
CRP tp 0 {rest_p}
CRN tn 0 {rest_n}
"""


def test_case3_other_side_coupling_shrinks_the_differential_step(tmp_path):
    total = 1280e-15
    body = CROSS.format(rest_p=f"{total - 320e-15:.4e}", rest_n=f"{total - 5.8e-15:.4e}")
    step = measure(tmp_path, "vdiff", "v(tp) - v(tn)", body)
    own_only = 320e-15 / total
    differential = 320e-15 / total - 5.8e-15 / total
    # the step is own-side minus other-side capacitance, 31.42 units and not 32
    assert step == pytest.approx(differential, rel=1e-3)
    assert step < own_only * 0.99
