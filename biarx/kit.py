# ============================================================================
# kit.py  Paths of IHP SG13G2 and its PCell library
# ============================================================================
import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds the {KIT} kit")
    if not Path(base, KIT, "libs.tech").is_dir():
        raise KitError(f"the {KIT} kit is not under PDK_ROOT ({base}/{KIT}/libs.tech is missing)")
    return Path(base, KIT)


def pcells():
    """The SG13_dev PCell library, loaded into klayout.db without the application."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    sys.modules.setdefault("pya", db)

    # The library writes and deletes fixed names in the temporary folder while
    # it loads, so two processes loading at once break each other. Each load
    # gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="biarx-pcells-") as private:
        kept, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except ImportError as error:
            raise KitError(f"the SG13_dev PCells of {KIT} do not load: {error}") from None
        finally:
            tempfile.tempdir = kept

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"the SG13_dev PCell library of {KIT} did not register")
    return library
