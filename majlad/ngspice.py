"""ngspice in batch mode, for the command benches and the model."""
import subprocess
from pathlib import Path


class SimulationError(Exception):
    """ngspice exited with an error or printed one."""


def run_deck(deck):
    """Run a deck in its own folder and return its log; any 'Error' line fails the run."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    failed = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck.stem}: ngspice failed ({failed[0] if failed else result.returncode}), "
                              f"see {log}")
    return text
