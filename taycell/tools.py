import os
import shutil
import subprocess
from pathlib import Path

from taycell.errors import ToolError

TOOL_SECONDS = 300


def require(tool):
    found = shutil.which(tool)
    if not found:
        raise ToolError(f"{tool} is not on PATH, and the build needs it")
    return found


def run_magic(kit, script, folder, env=None):
    """Run one Magic batch script in `folder` and return its output."""
    magic = require("magic")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(Path(script).resolve())]
    try:
        done = subprocess.run(
            command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired as exc:
        raise ToolError(f"Magic did not finish {script} in {TOOL_SECONDS} s") from exc
    output = done.stdout + done.stderr
    (folder / "magic.out").write_text(output)
    if done.returncode != 0 or "TAYCELL DONE" not in output:
        raise ToolError(f"Magic failed on {script} (exit {done.returncode}), see {folder / 'magic.out'}")
    return output


def atomic_write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    os.replace(partial, path)
