"""Whole-macro simulations of a command bench, run side by side in its run folder.

Each simulation is a project deck with its includes expanded and the corner's
header and cells put in front, as signoff does for a plain deck. The Icarus
image of a d_cosim model is linked into the run folder under a lowercase name,
because ngspice lowercases model lines.

A whole-macro run can stop with a small timestep at a commutation, at a point
that moves with the step cap and the tolerances. A run that stops is repeated
with the next settings of its list, and every attempt's log is kept.
"""
import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
# Settings of each attempt at a whole-macro simulation, in order. A run that stops
# with a small timestep is repeated with the step capped at 1 us, which got past
# the DRAIN_P to DELIVER_P change at ff_hot and the first delivery of startup's
# phase 180 at ss_hot; then with tighter charge and voltage tolerances, where the
# stop often moves; then with trapezoidal integration; then with gmin at 1e-14
# in place of ngspice's 1e-12, and last with the step capped at 0.5 us. The last
# two got the harvest bench's tt runs past the charge comparator's PNP at 16.2 us,
# as the core supply ramps, where the four before stopped (0.5 us was tried on
# the INVEST 0 run only).
ATTEMPTS = (".param step_cap=2u",
            ".param step_cap=1u",
            ".param step_cap=2u\n.option chgtol=2e-16 vntol=1e-5",
            ".param step_cap=2u\n.option method=trap",
            ".param step_cap=2u\n.option gmin=1e-14",
            ".param step_cap=0.5u")
FAILURE = re.compile(r"timestep too small|simulation aborted|^Error|iteration limit",
                     re.IGNORECASE | re.MULTILINE)


def inline(path, root=ROOT):
    """A project deck with its project includes expanded."""
    text = (root / path).read_text()

    def expand(match):
        name = match[1].strip('"')
        if Path(name).is_absolute():
            return match[0]
        return inline(name, root).rstrip("\n")

    return INCLUDE.sub(expand, text)


def deck(path, header, netlist, params, folder, root=ROOT):
    """Top deck for one simulation: title, corner header, cells, parameters, body."""
    title, body = inline(path, root).split("\n", 1)

    def local(match):
        image = root / match[1]
        if not image.exists():
            raise FileNotFoundError(f"{image} is not built; run make all")
        name = image.name.lower()
        link = folder / name
        # Simulations of one bench write their decks at the same time, so the
        # link is made under a name of its own and moved into place.
        if not (link.is_symlink() and link.resolve() == image.resolve()):
            spare = folder / f".{name}.{os.getpid()}.{threading.get_ident()}"
            spare.symlink_to(image)
            os.replace(spare, link)
        return f'sim_args=["{name}"]'

    body = COSIM.sub(local, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{params}\n{body}"


def figures(log, names):
    """Figures printed as 'name = number'; a missing, repeated or garbled one is an error."""
    failure = FAILURE.search(log)
    if failure:
        raise ValueError(f"simulation failed: {failure[0]}")
    found = {}
    for name, value in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def run(simulations, attempts=("",)):
    """Run {name: (deck path, parameter lines)} side by side and return each log's text.

    A simulation whose log shows a failure is run again at once with the next
    entry of attempts (parameter and option lines), until one finishes or the
    list ends.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    def attempt_all(name):
        path, params = simulations[name]
        for attempt, settings in enumerate(attempts, 1):
            deck_name = f"{name}.try{attempt}"
            text = deck(path, header, netlist, f"{params}\n{settings}", folder)
            (folder / f"{deck_name}.sp").write_text(text)
            with open(folder / f"{deck_name}.log", "w") as log:
                returncode = subprocess.run(["ngspice", "-b", f"{deck_name}.sp"], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT).returncode
            text = (folder / f"{deck_name}.log").read_text()
            if returncode != 0:
                text += f"\nError: ngspice exited with {returncode}\n"
            failed = FAILURE.search(text)
            print(f"# {name}, attempt {attempt} ({' '.join(settings.split())}): "
                  f"{'failed' if failed else 'finished'}", flush=True)
            if not failed:
                break
        return text

    with ThreadPoolExecutor(max_workers=len(simulations)) as pool:
        logs = dict(zip(simulations, pool.map(attempt_all, simulations)))
    return logs


def cpu_seconds():
    """CPU time of every simulation this bench has run."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
