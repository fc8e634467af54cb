"""One ngspice batch run in a folder of its own, shared by the command benches."""
import re
import subprocess

FAILED = re.compile(r"^Error|simulation\(s\) aborted|Simulation interrupted", re.MULTILINE)


class SpiceError(Exception):
    pass


def run(folder, name, deck, timeout):
    """Writes folder/name/name.sp, runs it there and returns its log, which also holds its prints."""
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    path = (run_folder / f"{name}.sp").resolve()
    path.write_text(deck)
    with open(run_folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = (run_folder / f"{name}.log").read_text()
    if result.returncode != 0 or FAILED.search(text):
        raise SpiceError(f"ngspice failed in {name}, see {name}/{name}.log")
    return text
