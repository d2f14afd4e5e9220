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
