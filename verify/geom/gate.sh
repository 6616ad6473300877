#!/usr/bin/env bash
# gate.sh GATE SCRIPT ARGS...: runs a KLayout Python gate and holds it to the
# gate contract: exit 0 only if the script exited 0 AND its last line is
# `VERDICT GATE PASS ...`; otherwise exit 1, adding a FAIL verdict line if the
# script stopped without one (crash, missing tool, killed).
gate=$1; script=$2; shift 2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
py=${PYTHON_EXE:-python3}
export PYTHONDONTWRITEBYTECODE=1   # write nothing outside the run folder
if ! command -v "$py" >/dev/null 2>&1; then
    echo "VERDICT $gate FAIL: missing tool: Python interpreter '$py' (set PYTHON_EXE)"; exit 1
fi
if ! "$py" -c 'import klayout.db' >/dev/null 2>&1; then
    echo "VERDICT $gate FAIL: missing tool: '$py' has no klayout module (set PYTHON_EXE)"; exit 1
fi
out=$("$py" "$here/$script" "$@" 2>&1); rc=$?
printf '%s\n' "$out"
last=$(printf '%s\n' "$out" | tail -n 1)
if [ $rc -eq 0 ] && [[ $last == "VERDICT $gate PASS"* ]]; then exit 0; fi
if [[ $last != "VERDICT $gate FAIL"* ]]; then
    echo "VERDICT $gate FAIL: checker stopped with exit $rc and no verdict"
fi
exit 1
