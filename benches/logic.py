"""logic: the logic's self-checking bench and its reset test, in Icarus (command bench).

Compiles and runs three benches of rtl/balsa_logic.sv in Icarus:
  benches/logic_tb.sv        around the converter's timing (benches/logic_drive.sv): every stage
                             combination at its latency with the measured delays at both ends,
                             DVALID against the wake count at every PD phase, the output contract
                             through PD pulses, power-up (DR-6): prints failures
  benches/logic_model_tb.sv  fed by the real-number model's six stages and flash, ideal and
                             noiseless (model/balsa_model.sv, model/balsa_stage.sv,
                             model/balsa_flash.sv), on a slow ramp: every DVALID code within 1 LSB
                             of the ideal code of its input: prints failures
  benches/logic_reset_tb.sv  outputs X or Z after reset: power-up with PD low from X (with and
                             without a clock), after PD, power-up asleep: prints unknowns
Figures: failures, the sum of the first two (logic.failures, the locked row logic_bench), and
unknowns (logic.unknowns, the locked row logic_reset). No corner bears on them (no_corners in signoff/balsa_pipe.toml); every
stimulus has a fixed seed. Exits 1 when a compile or a run fails, when a run ends without its
$finish, or when its figure is missing or printed twice.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/balsa_logic.sv"]
MODEL = ["model/balsa_model.sv", "model/balsa_stage.sv", "model/balsa_flash.sv"]
BENCHES = [
    # (top, files, figure)
    ("logic_tb", ["benches/logic_tb.sv", "benches/logic_drive.sv"], "failures"),
    ("logic_model_tb", ["benches/logic_model_tb.sv"] + MODEL, "failures"),
    ("logic_reset_tb", ["benches/logic_reset_tb.sv", "benches/logic_drive.sv"], "unknowns"),
]
TIMEOUT = 600  # s; a run takes a few seconds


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
