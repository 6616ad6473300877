"""Spec and kit paths for the project's Python (KLayout) scripts.

The spec lives in spec/ucrux.tcl; it is read through tools/spec.tcl so that
Tcl and Python see the same values. Every failure raises: a check that cannot
read its inputs must fail, never pass.
"""
import json
import os
import shutil
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
_SPEC = None


def spec():
    """All spec values as a dict key -> string (Tcl lists stay strings)."""
    global _SPEC
    if _SPEC is None:
        tclsh = shutil.which("tclsh")
        if not tclsh:
            raise RuntimeError("tool not found on PATH: tclsh")
        out = subprocess.run([tclsh, os.path.join(ROOT, "tools", "spec.tcl"), "json"],
                             check=True, capture_output=True, text=True).stdout
        _SPEC = {k: v["value"] for k, v in json.loads(out).items()}
    return _SPEC


def get(key):
    s = spec()
    if key not in s:
        raise KeyError("spec: no value for '%s'" % key)
    return s[key]


def kit_root(name=None):
    name = name or get("kit.name")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set (the kit is read from $PDK_ROOT/%s)" % name)
    root = os.path.join(pdk_root, name)
    if not os.path.isdir(root):
        raise RuntimeError("kit '%s' is not installed (no %s)" % (name, root))
    return root


def kit_path(key, name=None):
    p = os.path.join(kit_root(name), get("kit." + key))
    if not os.path.exists(p):
        raise RuntimeError("kit file missing: %s (spec kit.%s)" % (p, key))
    return p
