# ============================================================================
# biarx  Sizing, netlists, layout and views of the multi-band LNA
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
