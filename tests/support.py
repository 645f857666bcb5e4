import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def load_bench(name):
    # loaded by path without a bytecode cache, because benches/ is no package;
    # benches/ goes on the path for the modules that the scripts share
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    sys.dont_write_bytecode, saved = True, sys.dont_write_bytecode
    try:
        spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = saved
    return module


def run_post(script, folder, *arguments):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, f"benches/post/{script}.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    values, notes = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("note: "):
            notes.append(line)
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output line: {line}"
        values[match[1]] = float(match[2])
        assert math.isfinite(values[match[1]])
    return values, notes
