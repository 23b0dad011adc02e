import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=ROOT, env=None, timeout=300):
    full_env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    full_env.update(env or {})
    return subprocess.run(command, cwd=cwd, env=full_env, capture_output=True,
                          text=True, timeout=timeout)


@pytest.fixture
def pdk_root():
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the IHP SG13G2 PDK is not under {PDK_ROOT}")
    return PDK_ROOT
