import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_loop.py"


def run(*arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment, check=False)


def test_fails_outside_signoff():
    done = run("model")
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_noise_fails_outside_signoff():
    done = run("noise")
    assert done.returncode != 0
    assert "jitter_ps" not in done.stdout


def test_fails_on_missing_netlist(tmp_path):
    done = run("settle", SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_refuses_unknown_bench():
    assert run("loop").returncode != 0
