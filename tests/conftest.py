import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def changed_copy(text, folder, name, old, new, count=1):
    """A file `name` in `folder` holding `text` with `old` replaced by `new`.

    `old` must occur at least `count` times, so that a case never tests the unchanged text.
    """
    assert text.count(old) >= count, old
    path = Path(folder) / name
    path.write_text(text.replace(old, new, count))
    return path
