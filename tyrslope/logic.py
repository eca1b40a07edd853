"""Icarus runs of the column logic: its benches, its reset test and the d_cosim builds."""

import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
COUNTER = "rtl/column_counter.sv"
SEQUENCER = "rtl/row_sequencer.sv"
COLUMN_LOGIC = "rtl/column_logic.sv"
MODEL = ["model/column_model.sv", "model/ramp_source.sv"]
COSIM = "rtl/column_counter_cosim.sv"
SUBCIRCUIT = "benches/column_counter.sp"
LOGIC_COSIM = "rtl/column_logic_cosim.sv"

# name: (summary figure, [(top module, sources), ...]); the figure is the sum over the tops
CHECKS = {
    "bench": ("failures", [
        ("column_counter_tb", [COUNTER, "tests/rtl/column_counter_tb.sv"]),
        ("column_logic_tb", [SEQUENCER, COUNTER, *MODEL, "tests/rtl/column_logic_tb.sv"]),
    ]),
    "reset": ("unknown_outputs", [
        ("column_counter_reset_tb", [COUNTER, "tests/rtl/column_counter_reset_tb.sv"]),
        ("column_logic_reset_tb", [SEQUENCER, COUNTER, COLUMN_LOGIC, "tests/rtl/column_logic_reset_tb.sv"]),
    ]),
}


class LogicError(Exception):
    pass


def work_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")


def source_paths(sources, root=ROOT):
    paths = [Path(root) / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError("missing source: " + ", ".join(missing))
    return paths


def compile_design(top, sources, output, root=ROOT, overrides=()):
    """Compile top from sources into output, with (parameter, value) overrides of the top module."""
    paths = source_paths(sources, root)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{parameter}={value}" for parameter, value in overrides]
    command += [str(path) for path in paths]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{run.stdout}{run.stderr}")
    return Path(output)


def simulate(vvp, folder):
    run = subprocess.run(["vvp", "-n", str(Path(vvp).resolve())], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise LogicError(f"vvp ended with status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def summary_lines(text, name):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(name)]


def summary(text, name):
    """The figure of the single line 'name = N'; a garbled, missing or repeated one is an error."""
    lines = summary_lines(text, name)
    garbled = [line for line in lines if not re.fullmatch(rf"{re.escape(name)} = \d+", line)]
    if garbled:
        raise LogicError(f"garbled summary: {garbled[0]!r}")
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    return int(lines[0].split("=")[1])


def run_check(top, sources, figure, folder, root=ROOT):
    folder = Path(folder)
    vvp = compile_design(top, sources, folder / f"{top}.vvp", root)
    output = simulate(vvp, folder)
    (folder / f"{top}.log").write_text(output)
    return summary(output, figure)


def build_cosim(folder):
    """Compile the d_cosim wrapper into folder and return the path of its vvp file."""
    return compile_design("column_counter_cosim", [COSIM, COUNTER], Path(folder).resolve() / "column_counter_cosim.vvp")


def build_logic_cosim(folder):
    """Compile the sequencer and counter wrapper for d_cosim into folder and return its vvp file."""
    return compile_design("column_logic_cosim", [LOGIC_COSIM, COLUMN_LOGIC, SEQUENCER, COUNTER],
                          Path(folder).resolve() / "column_logic_cosim.vvp")


def pointed_subcircuit(path, vvp, root=ROOT):
    """The text of a d_cosim subcircuit file with its model's sim_args pointed at vvp.

    The deck that includes it must run in the vvp's own folder.
    """
    text = (Path(root) / path).read_text()
    pattern = re.compile(r'sim_args=\["[^"]*"\]')
    if len(pattern.findall(text)) != 1:
        raise LogicError(f"{path} needs exactly one sim_args entry")

    # ngspice lowercases sim_args, which breaks any path with a capital in it, so the model names
    # the file alone and Icarus opens it in ngspice's working folder.
    name = Path(vvp).name
    if name != name.lower() or '"' in name:
        raise LogicError(f"d_cosim can't open {name}: ngspice lowercases the name")
    return pattern.sub(lambda match: f'sim_args=["{name}"]', text)


def counter_subcircuit(vvp):
    """The text of the digital subcircuit with its d_cosim model pointed at vvp, for a deck run in its folder."""
    return pointed_subcircuit(SUBCIRCUIT, vvp)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "cosim":
        print(build_cosim(arguments[1]))
        return 0
    if len(arguments) != 1 or arguments[0] not in CHECKS:
        raise LogicError("usage: python3 -m tyrslope.logic bench | reset | cosim FOLDER")
    figure, runs = CHECKS[arguments[0]]
    values = {top: run_check(top, sources, figure, work_folder()) for top, sources in runs}
    for top, value in values.items():
        print(f"{top}_{figure} = {value}")
    print(f"{figure} = {sum(values.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
