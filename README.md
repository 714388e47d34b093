# Omtile

A tiled, dual-rail logic-array macro for IHP SG13G2 (`$PDK_ROOT/ihp-sg13g2`), built from our own
leaf cells, for crypto blocks that must not leak data through supply current. The circuit is the
SDMLp cellular array of "DPA Resistant Logic Arrays for Security Applications"; the first leaf is
the PLB, `omtile_plb` (one differential pass-transistor 2:1 mux), taken through every sign-off
step on this machine. See docs/datasheet.md for the cell and docs/unmet.toml for what is not yet
built or met.

## Set-up and use (a fresh machine)

    make          # the main job: rebuild the PLB, run its whole sign-off, write docs/datasheet.md,
                  # print the list of unmet figures
    make test     # all tests (what .ci/run calls)

Each creates its own Python 3.12 venv in `.venv` (pyenv's 3.12.1; `uv` installs
`klayout-pex==0.6.12` and `pytest`). The tools the tests call that Debian packages (KLayout,
ngspice, Icarus Verilog, patch, make, git) are installed by `.ci/run` with `apt-get` when they are
not on PATH (a tool already on PATH is used as it is). The machine must provide what Debian
does not: `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` (the Python with `klayout` for the kit's
`run_drc.py` / `run_lvs.py`) and Python 3.12; `.ci/run` checks them and fails with a message
when one is missing. `.ci/run` runs `make test`, then prints each sign-off step's wall time (a
benchmark), the test count, and the list of unmet figures last.

Layer map: our own, read at run time from the kit's `sg13g2.lyp` by layer name (`omtile.tech`),
with rule values from the kit's DRC rule table by rule name. ihp-gdsfactory 2.0.1 is not used:
importing it takes about 18 s (jax, sax) and pulls gdsfactory 9.51 for nothing that
`klayout.db` does not already do here.

Extraction: klayout-pex 2.5D, mode CC. Magic 8.3.629 was not chosen: the kit notes measure its
same-layer sidewall coupling at twice klayout-pex's (and newer Magic's), with C lines in a
different order from run to run.

## Steps (one module and one Makefile target each)

| target | module | what |
|---|---|---|
| `make gds` | `omtile.cells.plb` | the PLB layout from spec/omtile.toml and the kit's rules |
| `make drc` | `omtile.signoff.drc` | kit `run_drc.py --no_density` on the PLB and a 4x4 abutted array |
| `make lvs` | `omtile.signoff.lvs` | kit `run_lvs.py` against cells/omtile_plb/omtile_plb.cdl, and a 4x4 array against a reference that instantiates the PLB by position |
| `make pex` | `omtile.signoff.pex` | klayout-pex 2.5D |
| `make sim` | `omtile.signoff.sim`, `.logic` | ngspice on the extracted PLB at typ and slow, the 8 valid evaluation codes (2 select codes x 4 data values) each after a pre-discharge, against the Verilog model in Icarus; the stated swing |
| `make char` | `omtile.signoff.sim` | Liberty data (delay, transition, energy, pin capacitance, leakage); fails when a pin capacitance is negative or a delay falls with load at any slew |
| `make views` | `omtile.signoff.views` | regenerated LEF and Liberty equal the committed ones; Verilog specify from the Liberty |
| `make xcheck` | `omtile.signoff.xcheck` | each Liberty entry type rebuilt by separate benches; one arc re-simulated |
| `make xor` | `omtile.signoff.xor` | KLayout XOR of Activ, GatPoly, Metal1 against every kit standard cell |
| `make balance` | `omtile.signoff.balance` | extracted C of O/Obar (gated) and S/Sbar, A/Abar, B/Bbar |
| `make compare` | `omtile.signoff.compare` | the PLB beside sg13g2_mux2_1: figures not held to limits; each cross-checked by an independent route, and that cross-check is a gate |
| `make update-views` | `omtile.flow` | copy regenerated LEF/Liberty/specify into cells/ (then commit) |
| `make unmet` | `omtile.unmet` | print the list of unmet figures |

Planted faults are patches in tests/faults (listed in tests/faults/list.toml) that
tests/test_faults.py applies to a copy of the tree; each must make its named gate fail.
