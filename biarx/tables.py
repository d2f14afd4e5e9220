# ============================================================================
# tables.py  Every committed table, written or checked
# ============================================================================
from . import crossings, devices


def main(args):
    # the crossing table takes seconds, so a stale one fails before the long sweeps
    crossings.main(args)
    devices.main(args)
