import re
import subprocess
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "bench"


def control_block(deck):
    blocks = re.findall(r"(?ms)^\.control$.*?^\.endc$", (BENCH / deck).read_text())
    assert len(blocks) == 1, f"bench/{deck} has {len(blocks)} control blocks"
    return blocks[0]


def compile_va(source, directory):
    target = directory / (source.stem + ".osdi")
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.exists(), done.stdout + done.stderr
    return target


class Run:
    def __init__(self, done):
        self.returncode = done.returncode
        self.log = done.stdout + done.stderr
        self.printed = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}

    def clean(self):
        """Printed figures of a run that exited normally and reported no error."""
        assert self.returncode == 0, self.log
        assert not re.search(r"(?mi)^\s*error\b|failed!", self.log), self.log
        return self.printed


def run(directory, deck, circuit, osdi=()):
    """The deck's own control block on a stand-in circuit."""
    if osdi:
        (directory / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    path = directory / deck
    path.write_text(f"{deck} control block on a stand-in\n{circuit}\n.option num_threads=1\n{control_block(deck)}\n.end\n")
    return Run(subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=directory))
