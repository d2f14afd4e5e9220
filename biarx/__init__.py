# ============================================================================
# biarx  Sizing, netlists, layout and views of the multi-band LNA
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_text(path, error, what):
    """The text of a file; error with one line where it is missing, binary or not UTF-8."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what}")
    data = path.read_bytes()
    if b"\0" in data:
        raise error(f"{path}: a binary file, not {what}")
    try:
        return data.decode()
    except UnicodeDecodeError as decoding:
        raise error(f"{path}: not text at byte {decoding.start}, so not {what}") from None


def same_file(fresh, kept, error, what):
    """Fail unless kept equals fresh byte for byte, naming the first line that differs; returns kept's line count."""
    fresh_lines, kept_lines = (read_text(path, error, what).splitlines() for path in (fresh, kept))
    for number, (new, old) in enumerate(zip(fresh_lines, kept_lines), 1):
        if new != old:
            raise error(f"{kept}:{number}: differs from a fresh generation\n  kept  {old}\n  fresh {new}")
    if len(fresh_lines) != len(kept_lines) or Path(fresh).read_bytes() != Path(kept).read_bytes():
        raise error(f"{kept}: {len(kept_lines)} lines, a fresh generation {len(fresh_lines)}")
    return len(kept_lines)
