import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# port labels go on the metal's text purpose, pin shapes on its pin purpose
TEXT = 25
PIN = 2


class KitError(RuntimeError):
    pass


def klayout_root():
    candidates = [part for part in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if part]
    if os.environ.get("PDK_ROOT"):
        candidates.append(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    for candidate in candidates:
        if (Path(candidate) / "python" / "sg13g2_pycell_lib").is_dir():
            return Path(candidate)
    raise KitError("no IHP SG13G2 klayout folder found: set KLAYOUT_PATH to "
                   "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


def library():
    """The kit's PCell library, registered once per process."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found

    # the kit's autorun macro does the same two path entries inside the KLayout application
    python = klayout_root() / "python"
    for entry in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(entry) not in sys.path:
            sys.path.append(str(entry))
    # The kit's package writes each PCell module, preprocessed, to the same name in the temporary folder,
    # runs it and deletes it, so that two processes loading it at once can delete each other's file (seen
    # in signoff's fault copies, which run side by side with TMPDIR=/tmp). A folder of this process's own
    # takes that file instead.
    private = tempfile.mkdtemp(prefix="kahtune-pycell-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise KitError(f"the kit's python package did not register {LIBRARY}")
    return found
