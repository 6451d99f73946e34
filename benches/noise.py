#!/usr/bin/env python3
# ==============================================================================
# noise.py  noise estimate deck with the memory transistor named
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model    # noqa: E402
import netlist  # noqa: E402

DECK      = ROOT / "benches" / "noise.sp"
SCHEMATIC = "xmemory.xmm."
ERROR     = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|"
                       r"Timestep too small|no such vector|failed!", re.M)


def memory_transistor(cells_text):
    """Instance name of the memory transistor in the run's tidal_memory.

    It is the one NMOS whose gate is the held gate net and whose source is
    vss, whichever terminal an extraction writes it on. An extraction from
    the GDS names the inner net x after its position.
    """
    _, body = netlist.subckt(cells_text, "tidal_memory")
    found = []
    for line in body:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if "nfet" in fields[5] and fields[2] == "gate" and "vss" in (fields[1], fields[3]):
            found.append(fields[0].lower())
    if len(found) != 1:
        raise ValueError(f"{len(found)} memory transistors in tidal_memory, not one")
    return found[0]


def main():
    environment = model.bench_environment("noise")
    if environment is None:
        return 2
    folder, header, cells, _ = environment

    try:
        device = memory_transistor(Path(cells).read_text())
        text = netlist.bench_deck(DECK, header, cells, ROOT)
        if text.count(SCHEMATIC) != 2:
            raise ValueError(f"{DECK.name} names the memory transistor {text.count(SCHEMATIC)} times, not twice")
        text = text.replace(SCHEMATIC, f"xmemory.{device}.")
        path = folder / "noise.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        if done.returncode != 0 or ERROR.search(log):
            raise ValueError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')}")
        figures = re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)
        if not any(name == "noise_3sigma_lsb" for name, _ in figures):
            raise ValueError("the deck printed no noise_3sigma_lsb")
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
