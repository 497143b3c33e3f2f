# The rf figures of one CACE run, from the Gamma table that the rf deck's
# control section wrote into the run folder, by the procedure that signoff's
# rf bench runs (punvar figures), so CACE and signoff agree by construction.
import os
import subprocess

PUNVAR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "bin", "punvar")
FIGURES = ["phase_range_deg", "loss_variation_db", "loss_mean_db", "phase_error_deg", "phase_span_mid_deg"]


def postprocess(results, conditions):
    table = os.path.join(conditions["simpath"], "gamma.txt")
    printed = subprocess.run(["tclsh", PUNVAR, "figures", table],
                             capture_output=True, text=True, check=True).stdout
    values = {}
    for line in printed.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"punvar figures printed '{line}' for {table}")
        values[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"punvar figures printed no {', '.join(missing)} for {table}")
    return {name: [values[name]] for name in FIGURES}
