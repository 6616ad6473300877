"""What the verify helpers (gds.py, drc_report.py, lvsdb_report.py) share: one
error type, and one way to end on it. A helper's body raises GateError, or
fails to import the klayout module; either ends as one `ERROR: ...` line and
exit status 1, which the Tcl gates read as a check that could not run.
"""
import sys


class GateError(Exception):
    pass


def run(body, args):
    """Calls BODY(ARGS); ends on GateError or a missing klayout module."""
    try:
        body(args)
    except GateError as e:
        print("ERROR: %s" % e)
        sys.exit(1)
    except ImportError as e:
        print("ERROR: the klayout Python module is missing (%s); set PYTHON_EXE" % e)
        sys.exit(1)
