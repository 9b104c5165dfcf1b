import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def post(folder, name):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done, name):
    return [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.split("=")[0].strip() == name]
