# ==============================================================================
# logic.py: the logic's self-checking bench and reset test, Icarus
# ==============================================================================
"""Runs the Icarus benches of rtl/balsa_logic.sv and prints failures (logic_tb and
logic_model_tb added; locked row logic_bench) and unknowns (logic_reset_tb; row logic_reset)."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/balsa_logic.sv"]
MODEL = ["model/balsa_model.sv", "model/balsa_stage.sv", "model/balsa_flash.sv"]
# top, files, figure
#   logic_tb        converter timing: every code at its latency, DVALID, PD pulses, DR-6
#   logic_model_tb  the model's ideal stages on a slow ramp: codes within 1 LSB
#   logic_reset_tb  outputs X or Z from 1 ns after reset, four power-up and sleep cases
# No corner bears on them (no_corners); fixed seeds. Exit 1: a compile or run fails, a run
# ends without its $finish, a figure missing or printed twice.
BENCHES = [
    ("logic_tb", ["benches/logic_tb.sv", "benches/logic_drive.sv"], "failures"),
    ("logic_model_tb", ["benches/logic_model_tb.sv"] + MODEL, "failures"),
    ("logic_reset_tb", ["benches/logic_reset_tb.sv", "benches/logic_drive.sv"], "unknowns"),
]
TIMEOUT = 600  # s; a run takes seconds


def figure(text, name):
    """The one value printed as 'name = N' in text; None when missing or printed twice."""
    vals = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    return int(vals[0]) if len(vals) == 1 else None


def run_bench(top, files, name, work):
    vvp = os.path.join(work, f"{top}.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-I", ROOT, "-s", top, "-o", vvp]
                          + [os.path.join(ROOT, f) for f in files + RTL],
                          capture_output=True, text=True, timeout=TIMEOUT)
    if comp.returncode != 0:
        print(f"logic: iverilog {top} failed:\n{comp.stdout}{comp.stderr}")
        return None
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=TIMEOUT,
                         cwd=work)
    with open(os.path.join(work, f"{top}.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    # the bench's own lines, figures left out (they are printed once below)
    for line in sim.stdout.splitlines():
        if not re.match(rf"^{name} = ", line):
            print(f"  {top}: {line}")
    if sim.returncode != 0 or "$finish called" not in sim.stdout:
        print(f"logic: {top} did not end at its $finish (exit {sim.returncode})")
        return None
    val = figure(sim.stdout, name)
    if val is None:
        print(f"logic: {top} printed no single '{name} = N'")
    return val


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(work, exist_ok=True)
    vals, ok = {}, True
    for top, files, name in BENCHES:
        try:
            v = run_bench(top, files, name, work)
        except subprocess.TimeoutExpired:
            print(f"logic: {top} timed out after {TIMEOUT} s")
            v = None
        if v is None:
            ok = False
        else:
            vals[name] = vals.get(name, 0) + v
    for name, v in vals.items():
        print(f"{name} = {v}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
