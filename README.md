# Ucrux

Open, radiation-hardened storage cells and hardened gates for the IHP SG13G2 kit,
with the benches that measure them. Every cell is a *slice*: one full-custom column
7.56 um high (two 3.78 um rows, so two sg13g2_stdcell rows sit beside it), its width
on the 0.48 um grid, VDD/VSS on Metal1, pins on Metal2, a ptap ring around it. Devices
are the kit's 1.2 V `sg13_lv_nmos` / `sg13_lv_pmos`, placed by Magic's device
generators from the project's own Tcl procedures (`lib/ucrux/slice.tcl`).

What is not built yet, and every figure not met, is listed in [UNMET.md](UNMET.md).

## On a fresh machine

```sh
make          # build every cell into build/<cell>/ and write its committed views
make test     # rebuild into build/ and run every gate and its must-fail cases
```

`bash .ci/run` installs what the tests use (Debian packages where a tool is missing,
KLayout's Python module from PyPI), prints UNMET.md and runs `make test`. The kit is
read from `$PDK_ROOT/ihp-sg13g2` (kit paths: `spec/ucrux.tcl`, keys `kit.*`).

## Cells

| cell | function | size (um) | reference kit cell |
|---|---|---|---|
| `ucx_quatro_latch_1` | positive-level latch (Q follows D while GATE is high), Quatro-10T core | 8.64 x 7.56 | `sg13g2_dlhq_1`, 8.16 x 3.78 |

`ucx_quatro_latch_1` (pins `D GATE Q VDD VSS`, in that `.subckt` order) is the
Quatro-10T storage core of the thesis on radiation-hardening designs for sequential
and combinational circuits (sections 3.2.4 and 4.1.2): P1-P4 and N1-N4 on the storage
nodes X1-X4 (X1 and X4 hold D, X2 and X3 its complement), two NMOS write devices that
pass D onto X4 and its complement onto X3 while GATE is high (the thesis writes onto
X3 and X4, section 4.1.1), an input inverter making the complement of D and an output
inverter driving Q from X3. Its folder `cells/ucx_quatro_latch_1/` holds the layout
source (`layout.tcl`), the schematic written from the circuit description (`.spice`),
the Verilog model (`.v`) and the committed LEF. Device sizes and the reason for each
are in `spec/ucrux.tcl` (`ucx_quatro_latch_1.devices`, `ucx_quatro_latch_1.sizing`).

Floor plan: the bottom row holds X1 (N1/P1), the output inverter, X4 (N3/P3) and the
write device of X4; the top row X2 (N4/P4), the input inverter, X3 (N2/P2) and the
write device of X3. The same-value pairs (X1, X4) and (X2, X3), whose joint upset flips
a Quatro cell, sit at opposite ends of their rows; X3 and X4 sit side by side as in
the thesis (section 4.1.1).

Guard ring: a ptap ring centred on the slice outline (so abutted slices share it),
tied to VSS under both rails and near each corner, and an ntap bar along the VDD
rail. It is drawn with Magic's plain tap layers (`psd`/`psc`, `nsd`/`nsc`), not the
`ptap`/`ntap` layers that extract as ptap1/ntap1: those write nBuLay around the ntap in
GDS, and ptap1/ntap1 are resistor devices whose w/l a schematic would have to copy
from the layout. A kit cell whose NWell reaches its edge needs one CoreSite between
it and a slice (kit DRC NW_f).

## Gates

Each gate is one command with explicit inputs and `--out DIR`; it exits 0 only with
a last line `VERDICT <gate> PASS`, and fails on anything it cannot decide (a missing
tool or file, an unparsed line, a crash). `make test` runs each on the built cell and
on damaged copies (patches in `tests/cases/`, each starting with a line saying it is a
deliberate test bug).

| gate | command | what it checks |
|---|---|---|
| DRC | `verify/drc` | the kit's `run_drc.py --no_density`: zero errors on the cell and on a 2x2 abutment array |
| LVS | `verify/lvs --tool klayout\|netgen` | the kit's KLayout deck (deep mode), or Magic's extraction with netgen and the kit's setup, against the schematic; the `.subckt` port order against the spec |
| logic | `bench/logic.tcl` | ngspice on the Magic netlist with parasitic R and C against the Verilog model (Icarus), typical and slow corner |
| critical charge | `bench/qcrit.tcl`, `bench/confirm.py`, `bench/cases.tcl` | bisection of the critical charge per node and stored state, a separately written deck confirming each figure, the thesis's case pattern |
| drain spacing | `verify/spacing` | drains of the same-value pairs at least `spacing.min_um` apart in the GDS |
| LEF | `verify/lef` | committed LEF equals the rebuilt one; every pin rectangle lies on a shape of its net |
| no kit cell | `verify/nokit` | XOR of Activ, GatPoly and Metal1 against every kit standard cell finds no equal cell |

## Critical charge

CRITICAL-CHARGE TABLE (filled in from reports/ucx_quatro_latch_1/qcrit.csv)

## Specification

Every number code or tests use, with its source: `tclsh tools/spec.tcl table`.

## Repository

- `spec/ucrux.tcl` the specification; `lib/ucrux/` its loader, kit paths, slice template procedures; `lib/py/` the same for Python.
- `cells/<cell>/` one folder per cell: layout source, schematic, Verilog model, committed LEF.
- `flow/` the Magic build; `bench/` ngspice benches; `verify/` gates; `tools/` small printers.
- `tests/run.tcl` the test runner (`tests/*.test.tcl`), `tests/cases/` inputs the project writes, `tests/fixtures/` files from elsewhere.
- `reports/<cell>/` short committed reports.
