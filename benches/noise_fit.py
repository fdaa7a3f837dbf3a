"""noise: the comparator's S-curve fitted with a Gaussian CDF by maximum likelihood, against the .noise prediction."""

import math
import os
import sys
from pathlib import Path

ITERATIONS = 100


class Refused(Exception):
    """The S-curve or the prediction cannot be read or fitted."""


def lsb(vdd):
    return 0.85 * 2 * vdd / 256


def cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def density(x):
    return math.exp(-x * x / 2) / math.sqrt(2 * math.pi)


def counts(levels, decisions):
    """{level: (trials, ones)}."""
    found = {}
    for level, decision in zip(levels, decisions):
        trials, ones = found.get(level, (0, 0))
        found[level] = (trials + 1, ones + decision)
    return found


def likelihood(table, a, b):
    total = 0.0
    for level, (trials, ones) in table.items():
        p = min(max(cdf(a + b * level), 1e-300), 1 - 1e-16)
        total += ones * math.log(p) + (trials - ones) * math.log(1 - p)
    return total


def fit(levels, decisions):
    """(mu, sigma) of P(1) = CDF((level - mu) / sigma), by maximum likelihood (probit IRLS)."""
    table = counts(levels, decisions)
    ones = sum(one for _, one in table.values())
    if ones == 0 or ones == len(levels):
        raise Refused(f"all {len(levels)} decisions are {int(ones > 0)}, so the S-curve has no transition")
    if all(one in (0, trials) for trials, one in table.values()):
        low = max((level for level, (_, one) in table.items() if one == 0), default=-math.inf)
        high = min((level for level, (trials, one) in table.items() if one == trials), default=math.inf)
        if low < high:
            raise Refused("every level decides one way, so the S-curve is a step and has no width to fit")

    # Fisher scoring on eta = a + b * level, from a line across the levels, halving a step that lowers the likelihood
    spread = max(table) - min(table)
    a, b = -sum(table) / len(table) / (spread / 4), 1 / (spread / 4)
    for _ in range(ITERATIONS):
        sums = [0.0] * 5
        for level, (trials, one) in table.items():
            eta = a + b * level
            p = min(max(cdf(eta), 1e-12), 1 - 1e-12)
            phi = max(density(eta), 1e-300)
            weight = trials * phi * phi / (p * (1 - p))
            target = eta + (one / trials - p) / phi
            sums = [s + t for s, t in zip(sums, (weight, weight * level, weight * level * level, weight * target, weight * target * level))]
        w, wx, wxx, wz, wzx = sums
        determinant = w * wxx - wx * wx
        if determinant <= 0:
            raise Refused("the S-curve gives no information on its width")
        step_a, step_b = (wxx * wz - wx * wzx) / determinant - a, (w * wzx - wx * wz) / determinant - b
        before, scale = likelihood(table, a, b), 1.0
        while likelihood(table, a + scale * step_a, b + scale * step_b) < before and scale > 1e-6:
            scale /= 2
        a, b = a + scale * step_a, b + scale * step_b
        if abs(scale * step_a) < 1e-10 * (1 + abs(a)) and abs(scale * step_b) < 1e-10 * abs(b):
            break
    else:
        raise Refused(f"the S-curve fit did not converge in {ITERATIONS} iterations")
    if b <= 0:
        raise Refused("the S-curve falls with the input, so OUTP does not follow VINP")
    return -a / b, 1 / b


def read_decisions(path):
    """Levels (VINP - VINN in volts) and decisions (1 for OUTP high) from lines 'level outp-outn'."""
    if not path.is_file():
        raise Refused(f"{path} does not exist")
    levels, decisions = [], []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            level, difference = (float(word) for word in words)
        except ValueError:
            raise Refused(f"{path.name} line {number} is not 'level difference': {line.strip()[:60]}") from None
        if not all(map(math.isfinite, (level, difference))):
            raise Refused(f"{path.name} line {number} holds a value that is not finite")
        levels.append(level)
        decisions.append(difference)
    if not levels:
        raise Refused(f"{path.name} holds no decisions")
    return levels, decisions


def read_prediction(path):
    """{name: value} from lines 'name = value'."""
    if not path.is_file():
        raise Refused(f"{path} does not exist")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        if line.strip():
            name, _, value = line.partition("=")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise Refused(f"{path.name} has a line that is not 'name = number': {line.strip()[:60]}") from None
    for name in ("vdd", "sigma_predicted"):
        if not (name in found and math.isfinite(found[name]) and found[name] > 0):
            raise Refused(f"{path.name} gives no positive {name}")
    return found


def figures(folder):
    prediction = read_prediction(folder / "prediction.txt")
    vdd = prediction["vdd"]
    levels, differences = read_decisions(folder / "decisions.txt")
    # a decision counts only once the latch has driven OUTP and OUTN apart
    unresolved = sum(abs(difference) < 0.8 * vdd for difference in differences)
    if unresolved:
        raise Refused(f"{unresolved} of {len(differences)} decisions left OUTP and OUTN less than {0.8 * vdd:.3g} V apart")
    mu, sigma = fit(levels, [int(difference > 0) for difference in differences])
    return {"sigma_lsb": sigma / lsb(vdd), "tran_over_ac": sigma / prediction["sigma_predicted"],
            "sigma_tran_mv": sigma * 1e3, "sigma_ac_mv": prediction["sigma_predicted"] * 1e3, "centre_mv": mu * 1e3}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refused as error:
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(2)
