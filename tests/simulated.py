import atexit
import functools
import shutil
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).parent / "cases"
FOLDER = Path(tempfile.mkdtemp(prefix="listen_pair_cases_"))
atexit.register(shutil.rmtree, FOLDER, ignore_errors=True)

# ngspice output a test reads, by the deck in tests/cases that writes it
DECKS = {"ac_rc.txt": "ac_rc.sp", "noise_series50.txt": "noise_series50.sp",
         "tran_tone.txt": "tran_tone.sp", "raw_noise.raw": "raw_noise.sp",
         "model_parts.txt": "model_parts.sp", "model_feed.txt": "model_parts.sp",
         "model_pad.txt": "model_parts.sp"}


@functools.lru_cache(maxsize=None)
def simulated(name):
    """Run the deck that writes name, once a session, and return the file's path."""
    deck = CASES / DECKS[name]
    shutil.copy(deck, FOLDER / deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    path = FOLDER / name
    if done.returncode or not path.is_file():
        raise RuntimeError(f"ngspice could not run {deck}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return path
