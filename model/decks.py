"""Block and channel decks run outside signoff's own deck handling, for the model's command benches."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("boas_bias", "boas_clamp", "boas_mirror", "boas_trimdac", "boas_integrator", "boas_catch", "boas_latch")
INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)

# signoff's own ngspice settings
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def expand(path):
    """The deck's lines with the project's includes read in; the blocks' own files are left out."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = pathlib.Path(match[1])
            if name.parts[:1] == ("ip",) and name.stem in CELLS:
                continue
            target = path.parent / name if (path.parent / name).exists() else ROOT / name
            if not target.exists():
                fail(f"{path}: include {name} not found")
            lines += expand(target)
            continue
        lines.append(line)
    return lines


def simulate(name, deck_file, header, netlist, work):
    lines = expand(ROOT / deck_file)
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    deck_path = work / f"{name}.sp"
    log_path = work / f"{name}.log"
    deck_path.write_text("\n".join(deck) + "\n")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
    text = log_path.read_text()
    if status.returncode != 0:
        fail(f"ngspice failed on {name} (exit {status.returncode}), see {log_path}")
    for line in text.splitlines():
        if re.search(r"^\s*Error\b|\berror:", line, re.IGNORECASE):
            fail(f"{name}: {line.strip()} (see {log_path})")
    return text




def signoff_run():
    """The run folder, header and netlist that signoff hands a command bench, with signoff's ngspice init."""
    try:
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        fail(f"{missing} is not set; run this bench through signoff")
    (work / ".spiceinit").write_text(SPICEINIT)
    return work, header, netlist


def icarus(name, testbench, work, plusargs):
    """A model testbench in Icarus with the sequencer and the model; its output, or a failure."""
    binary = (work / f"{name}.vvp").resolve()
    sources = [ROOT / "rtl/boas_seq.sv", ROOT / "model/boas_channel.sv", ROOT / testbench]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary)]
                           + [str(source) for source in sources], capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed on {testbench}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FAIL" in run.stdout:
        fail(f"{testbench} failed, see {work / (name + '.log')}")
    return run.stdout
