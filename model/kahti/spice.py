"""Batch ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

FAILED = re.compile(r"(?mi)^\s*(error|.*timestep too small|.*simulation\(s\) aborted)")


class SpiceError(Exception):
    pass


def netlist_text(path):
    """Text of a netlist with its .include lines replaced by the files they name.

    signoff includes a cell given by its own netlist (the drawn core's extraction) instead of
    copying it, so a bench that reads subcircuits from the netlist must follow the includes.
    """
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            if not included.exists():
                raise SpiceError(f"{path} includes {included}, which does not exist")
            lines.append(netlist_text(included))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def uses_klu(body, control):
    """Whether a deck takes KLU as its solver: transients alone.

    KLU took 22 % less CPU time than Sparse on the whole loop with the pump on, and breaks .noise.
    """
    commands = [line.split()[0].lower().lstrip(".") for line in [*body, *control] if line.split()]
    return "tran" in commands and "noise" not in commands


def run(folder, name, title, includes, body, control, accepted=None):
    """Write deck NAME in FOLDER, run it in batch on one thread and return its log and CPU seconds.

    The CPU time is read from the one ngspice process, so runs started from several threads
    are counted apart.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    options = [".options klu"] if uses_klu(body, control) else []
    lines = [f"* {title}, {name}", *[f'.include "{path}"' for path in includes], *body, *options,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    path = folder / f"{name}.log"
    errors = folder / f"{name}.err"

    # keep stderr apart, so that its messages never land inside a printed block
    with open(path, "w") as output, open(errors, "w") as error_output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=error_output)
        _, status, usage = os.wait4(process.pid, 0)
    text = path.read_text(errors="replace") + errors.read_text(errors="replace")
    path.write_text(text)
    errors.unlink()
    # a caller may accept lines of a known form, which it reads and judges itself
    judged = text if accepted is None else re.sub(accepted, "", text)
    if os.waitstatus_to_exitcode(status) != 0 or FAILED.search(judged):
        raise SpiceError(f"ngspice failed on {name}; see {path}")
    return text, usage.ru_utime + usage.ru_stime


def environment(bench):
    """Run folder, model header, netlist and supply that signoff hands a bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run the bench through signoff") from None
