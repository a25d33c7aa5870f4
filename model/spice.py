import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "iritia_rx.osdi"
# The kit's corners trip BSIM4's parameter checks on devices that signoff's own runs
# skip them for, so the decks here start the same way.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FALLBACKS = ("Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed")
RECOVERIES = re.compile(r"(True gmin stepping|Source stepping|source stepping) completed|Transient op finished successfully")
FAILURES = ("error", "fatal", "aborted", "failed", "no such", "not available", "singular", "timestep too small")


class SimulationError(Exception):
    pass


def fill(text, values):
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise SimulationError(f"template placeholders left unfilled: {', '.join(left)}")
    return text


def write_deck(folder, name, values, template=None):
    text = (TEMPLATES / (template or name)).read_text()
    path = Path(folder) / name
    path.write_text(fill(text, values))
    return path


def recovered(lines, index):
    """A failed gmin or source stepping is no error when a later method of the same
    operating point converges (true gmin stepping, source stepping or the transient op
    that ngspice falls back to), as happens for the channel with its sequencer at fast.
    The same operating point ends where the next one starts."""
    if not any(text in lines[index] for text in FALLBACKS):
        return False
    for line in lines[index + 1:]:
        if "Starting dynamic gmin stepping" in line:
            return False
        if RECOVERIES.search(line):
            return True
    return False


def run(deck, folder, allowed=()):
    """Runs ngspice in batch on a deck in folder; any error line or a non-zero exit fails."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    lines = output.splitlines()
    bad = [line for index, line in enumerate(lines)
           if any(word in line.lower() for word in FAILURES) and not any(text in line for text in allowed)
           and not recovered(lines, index)]
    if result.returncode != 0 or bad:
        summary = "; ".join(line.strip() for line in bad[:5]) or f"exit status {result.returncode}"
        raise SimulationError(f"{Path(deck).name}: {summary} (log in {log})")
    return output


def parts_subcircuit(cell_path, instances, name, ports):
    """The named instance lines of a cell file, wrapped in a subcircuit of their own."""
    lines = Path(cell_path).read_text().splitlines()
    found = {}
    current = None
    for line in lines:
        if line.startswith("+") and current is not None:
            found[current].append(line)
            continue
        current = None
        fields = line.split()
        if fields and fields[0].lower() in instances:
            current = fields[0].lower()
            found[current] = [line]
    missing = [instance for instance in instances if instance not in found]
    if missing:
        raise SimulationError(f"{Path(cell_path).name}: no instance {', '.join(missing)}")
    body = [line for instance in instances for line in found[instance]]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])
