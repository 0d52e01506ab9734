"""Deck assembly for the command benches."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"[{os.environ.get('SIGNOFF_CORNER', 'run')}] {message}", file=sys.stderr, flush=True)


def environment():
    """Corner facts that signoff hands to a command bench."""
    try:
        return {
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dvdd": float(os.environ.get("SIGNOFF_DVDD", os.environ["SIGNOFF_VDD"])),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temp": float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None,
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from None


def compose(setting, body, extra="", stdcells=True):
    """A deck: the body's title line, the corner header, the cells, extra lines, then the body.

    Decks that place no kit cell of their own leave out the second copy of the cell library.
    """
    lines = (ROOT / body).read_text().splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    header = setting["header"].read_text()
    cells = f".include {STDCELLS}\n" if stdcells else ""
    return (f"{title}\n{header}\n.include {setting['netlist']}\n{cells}"
            f".include {ROOT / 'circuits/ctdsm.sp'}\n{extra}\n{rest}\n")


def run(setting, name, text):
    """Run one deck with ngspice in the bench's folder; return its log. Raises on any failure."""
    folder = setting["folder"]
    init = ["set num_threads=1", "set norefvalue"]
    init += [f"osdi {PDK / 'libs.tech/ngspice/osdi' / model}" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    say(f"running {deck.name}")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {deck.name}; see {log}")
    for marker in ("Error", "error:", "aborted", "Timestep too small", "timestep too small"):
        if marker in output:
            line = next(text for text in output.splitlines() if marker in text)
            raise BenchError(f"{deck.name}: {line.strip()}")
    return output
