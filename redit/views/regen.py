"""Generated files: write them, or check that the committed copy is what the source gives."""
import sys
from pathlib import Path


def write_or_check(path: Path, text: str, check: bool, remedy: str) -> int:
    """Exit status: with check, 1 when the file at path differs from text (remedy says how to
    fix it); without, the file is (re)written."""
    path = Path(path)
    if check:
        if not path.exists() or path.read_text() != text:
            print(f"{path} differs from what the source gives; run: {remedy}", file=sys.stderr)
            return 1
        print(f"{path}: up to date")
        return 0
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return 0
