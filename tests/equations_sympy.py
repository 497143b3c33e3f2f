import pathlib
import re
import subprocess
import sys

import sympy

ROOT = pathlib.Path(__file__).resolve().parent.parent
RP_TOLERANCE = 0.05
LOSS_TOLERANCE = 0.001


def solve_rp():
    rs, rp, z0 = sympy.symbols("R_s R_p Z_0", positive=True)
    numerator = rs * rp - rs * z0 - rp * z0
    denominator = rs * rp + rs * z0 + rp * z0

    # Eq. (6), every term real
    balance = sympy.Eq((numerator / denominator) ** 2, ((rp - z0) / (rp + z0)) ** 2)
    roots = sympy.solve(balance, rp)

    # sympy can't tell the sign of Z0^2 - Z0 sqrt(Z0^2 + 4 Rs^2), so the roots
    # are sorted by their sign over a grid of Rs and Z0
    grid = [{rs: a, z0: b} for a in (0.01, 1, 2.5, 10, 100) for b in (25, 50, 75)]
    positive = [r for r in roots if all(r.subs(point).evalf() > 0 for point in grid)]
    if len(positive) != 1:
        sys.exit(f"Eq. (6) gave {len(positive)} roots for Rp positive over the grid, expected 1: {roots}")
    root = positive[0]

    eq7 = z0**2 / (2 * rs) * (1 + sympy.sqrt(1 + (2 * rs / z0) ** 2))
    if sympy.simplify(root - eq7) != 0:
        sys.exit(f"the root of Eq. (6), {root}, does not reduce to Eq. (7)")

    # |Gamma|^2 at that Rp, taken where X is large, against Eq. (8)
    power = ((root - z0) / (root + z0)) ** 2
    s = sympy.sqrt(z0**2 + 4 * rs**2)
    eq8 = (z0 + s - 2 * rs) ** 2 / (z0 + s + 2 * rs) ** 2
    if sympy.simplify(power - eq8) != 0:
        sys.exit(f"|Gamma|^2 at the root of Eq. (6), {power}, does not reduce to Eq. (8)")
    return rs, z0, root, power


def punvar(command, rs, pattern):
    result = subprocess.run(
        ["tclsh", str(ROOT / "bin" / "punvar"), command, "--rs", str(rs)],
        capture_output=True,
        text=True,
    )
    if result.returncode != 0:
        sys.exit(f"punvar {command} --rs {rs} failed: {result.stderr.strip()}")
    match = re.fullmatch(pattern, result.stdout.strip())
    if match is None:
        sys.exit(f"punvar {command} --rs {rs} printed {result.stdout.strip()!r}")
    return float(match.group(1))


def main():
    rs, z0, root, power = solve_rp()
    print(f"Eq. (6) solved for Rp: {root}")
    failed = False
    for value in (2.5, 4.5):
        point = {rs: sympy.Rational(str(value)), z0: 50}
        rp_exact = float(root.subs(point).evalf(30))
        loss_exact = float((-10 * sympy.log(power.subs(point), 10)).evalf(30))
        rp_tool = punvar("rp", value, r"Rp = (\S+) ohm")
        loss_tool = punvar("loss", value, r"loss = (\S+) dB")
        agree = abs(rp_tool - rp_exact) <= RP_TOLERANCE and abs(loss_tool - loss_exact) <= LOSS_TOLERANCE
        failed |= not agree
        print(
            f"Rs = {value} ohm: Rp {rp_exact:.4f} ohm (sympy), {rp_tool} ohm (punvar rp); "
            f"loss {loss_exact:.5f} dB (sympy), {loss_tool} dB (punvar loss); "
            + ("agree" if agree else "differ")
        )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
