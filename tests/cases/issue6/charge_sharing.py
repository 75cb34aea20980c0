# charge sharing at the phi2 edge leaves 0.58 to 0.97 V of the 1 V step to the ota, run with python3 tests/cases/issue6/charge_sharing.py
import os
import re
import subprocess
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

DECK = Path(__file__).with_name("charge_sharing.spice")
CS = Fraction(1)
CF = Fraction(1)
CIN = Fraction(1, 5)
COUT = Fraction(3, 4)
VREF = Fraction(1, 2)
HOLD = Fraction(-1, 2)
RESIDUE = Fraction(1, 2)
TOLERANCE = 0.10

# decision, input and the step left to the ota
CASES = [
    ("plus", 1, Fraction(1, 2), 0.58),
    ("zero", 0, Fraction(1, 4), 0.77),
    ("minus", -1, Fraction(0), 0.97),
]


def after_edge(decision, vin):
    # charge on the output node with cf's bottom plate, and on the ota input node, before and after the edge
    a11, a12, b1 = COUT + CF, -CF, COUT * HOLD + CF * vin
    a21, a22, b2 = -CF, CS + CF + CIN, CS * decision * VREF - (CS + CF) * vin
    return (b1 * a22 - a12 * b2) / (a11 * a22 - a12 * a21)


def simulate():
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="issue6_sharing_") as folder:
        result = subprocess.run(["ngspice", "-b", "-n", str(DECK.resolve())], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=20)
    values = {name: float(value) for name, value in re.findall(r"^(\w+_v)\s+=\s+(\S+)", result.stdout, re.MULTILINE)}
    if result.returncode != 0 or len(values) != 4:
        sys.exit(f"ngspice run failed (exit {result.returncode})\n{result.stderr}")
    return values


def main():
    simulated = simulate()
    failed = 0
    checks = 0
    print(f"hold_v = {simulated['hold_v']:.4f}")
    for name, decision, vin, expected_left in CASES:
        assert 2 * vin - decision * VREF == RESIDUE
        exact = after_edge(decision, vin)
        spice = simulated[f"{name}_after_v"]
        for source, value in (("exact", float(exact)), ("ngspice", spice)):
            left = float(RESIDUE) - value
            inside = abs(left - expected_left) <= TOLERANCE * expected_left
            failed += not inside
            checks += 1
            print(f"{name}_{source}_after_v = {value:.4f}  left_v = {left:.4f}  "
                  f"(expected {expected_left}{'' if inside else ', out of band'})")
        agree = abs(spice - float(exact)) <= 1e-3
        failed += not agree
        checks += 1
        print(f"{name}_difference_uv = {abs(spice - float(exact)) * 1e6:.3f}{'' if agree else '  (more than 1 mV)'}")

    # the measured phase must be the case that leaves the ota the largest step
    largest = max(CASES, key=lambda case: float(RESIDUE - after_edge(case[1], case[2])))
    worst = largest[0] == "minus"
    failed += not worst
    checks += 1
    print(f"largest_step_case = {largest[0]}")
    print(f"{checks - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
