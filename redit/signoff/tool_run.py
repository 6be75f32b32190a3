"""Running one external tool in its own folder, and running many such runs at once."""
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from redit.kit import cores


class ToolError(RuntimeError):
    """A checker did not produce the result files it should have; the log says why."""


def fresh_dir(path, *stale_patterns: str) -> Path:
    """The run folder, with results of an earlier run in it removed: they would be counted
    as this run's. Only files matching stale_patterns go; nothing else is touched."""
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    for pattern in stale_patterns:
        for old in path.glob(pattern):
            if old.is_file():
                old.unlink()
    return path


def require_tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise ToolError(f"{name} is not on PATH; "
                        "run scripts/setup.sh on a machine with the EDA tools")
    return found


def run_logged(cmd, run_dir: Path, log_name: str, env=None) -> int:
    """Run cmd in run_dir with stdout+stderr in run_dir/log_name; return the exit code.

    The exit code alone decides nothing: the kit's scripts exit 0 on LVS mismatch and 1 on
    any DRC marker, so callers read the result files."""
    log = Path(run_dir) / log_name
    with open(log, "w") as out:
        done = subprocess.run([str(c) for c in cmd], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT, env=env)
    return done.returncode


def log_tail(path: Path, lines: int = 15) -> str:
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except FileNotFoundError:
        return f"(no log at {path})"


def worker_count() -> int:
    return cores()


def run_parallel(calls):
    """Run zero-argument callables at once; each spawns its own tool process, so threads
    suffice. Results come back in the order given; the first exception is re-raised."""
    calls = list(calls)
    if not calls:
        return []
    with ThreadPoolExecutor(max_workers=min(worker_count(), len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [f.result() for f in futures]
