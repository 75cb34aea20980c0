# two periods after preset read about half of a 50 mV replica error, run with python3 tests/cases/issue6/cmfb_convergence.py
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DECK = Path(__file__).with_name("cmfb_convergence.spice")
C1 = 50e-15
C2 = 200e-15
REPLICA_ERROR_MV = 50.0
WITHIN_MV = 1.0
TOLERANCE = 0.10


def simulate():
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="issue6_cmfb_") as folder:
        result = subprocess.run(["ngspice", "-b", "-n", str(DECK.resolve())], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=20)
    errors = {}
    for match in re.finditer(r"^transfer (\d+) error_mv = (\S+)$", result.stdout, re.MULTILINE):
        errors[int(match.group(1))] = float(match.group(2))
    if result.returncode != 0 or not errors:
        sys.exit(f"ngspice run failed (exit {result.returncode})\n{result.stderr}")
    return errors


def transfers_to_settle(errors, settled):
    last = max(errors)
    count = last
    while count > 1 and abs(errors[count - 1] - settled) <= WITHIN_MV:
        count -= 1
    return count


def main():
    errors = simulate()
    settled = errors[max(errors)]

    # each refresh moves c2 a fraction c1/(c1 + c2) of the way
    kept = C2 / (C1 + C2)
    expected_transfers = math.ceil(math.log(REPLICA_ERROR_MV / WITHIN_MV) / math.log(1 / kept))
    transfers = transfers_to_settle(errors, settled)
    figures = [
        ("transfer_1_mv", abs(errors[1]), REPLICA_ERROR_MV * (1 - kept)),
        ("transfer_2_mv", abs(errors[2]), REPLICA_ERROR_MV * (1 - kept**2)),
        ("transfer_3_mv", abs(errors[3]), REPLICA_ERROR_MV * (1 - kept**3)),
        ("drift_1_to_3_mv", abs(errors[3] - errors[1]), REPLICA_ERROR_MV * (kept - kept**3)),
        ("settled_mv", abs(settled), REPLICA_ERROR_MV),
        ("transfers_to_1mv", transfers, expected_transfers),
    ]

    failed = 0
    for name, value, expected in figures:
        inside = abs(value - expected) <= TOLERANCE * abs(expected)
        failed += not inside
        print(f"{name} = {value:.4g}  (expected {expected:.4g}{'' if inside else ', out of band'})")
    print(f"periods_to_1mv = {math.ceil(transfers / 2)}")
    print(f"{len(figures) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
