Data-pair (and constant-pair) input driver (issue 6): single-rail X and the phase input EV in,
the dual-rail data pair Y/Ybar out. Pre-discharge (EV = 0): Y = Ybar = 0 (the PLB's wave of
zeros); evaluation (EV = 1): Y = X, Ybar = not X. A restoring CMOS cell of sg13_lv devices in the
PLB's row (rails, ptap1/ntap1 strips, NWell and pSD bands of the PLB; it abuts the PLB and the
select driver in plain and mirrored rows).

The two polarities of the PLB protocol are two cells (this one and omtile_drvs), not one cell with a polarity option: the select driver's outputs are inverters of NOR gates (rails 1 in pre-discharge), the data driver's inverters of NAND3 gates with a delayed EV (rails 0 in pre-discharge), so the two differ in their gates, not only in their wiring.

**Circuit** (schematic written as SPICE, not derived from the layout): XB = not X; each rail has
its own delay chain of two long-channel inverters (EV -> E1A -> EDA for Y, EV -> E1B -> EDB for
Ybar); N1 = NAND3(X, EV, EDA), Y = not N1; N2 = NAND3(XB, EV, EDB), Ybar = not N2; each output
inverter two fingers. When EV falls a rail falls two stages later (the NAND's EV PMOS, then the
output NMOS); when EV rises it rises only after the chain, after the select rails have fallen.

| device | W um | L um |
|---|---|---|
| XB inverter, NAND NMOS (3, series), NAND PMOS on X and on EDA/EDB | 0.30 | 0.13 |
| NAND PMOS on EV | 0.48 | 0.13 |
| delay chain inverters (2 per rail) | 0.30 | 0.20 |
| output inverter, per finger (2) | NMOS 0.885, PMOS 0.555 | 0.13 |

**Sizing decision.** In evaluation the data rail must rise through 10 % after the select rail has
fallen to 10 % and still reach 90 % inside the phase at slow; the window is set by the chain. The
output PMOS is bounded by the PLB's NWell edge (one finger at most 0.555 um, see the select
driver); with one finger the data rail reached only 0.80 VDD at the end of evaluation (extracted,
slow, 20 fF), so the output inverter has two fingers. A chain shared by both rails does not route
in three channel tracks (EV, EDA/EDB and X/XB cross the chain), so each rail has its own chain.
Chain length L on the extracted layout (typ / slow evaluation margin, slow data rise to 90 %,
cell width): 0.13 um: +5.9 / +31.8 ps, 815 ps, 11.04 um; 0.20 um: +40.5 / +85.9 ps, 870 ps,
11.04 um; 0.25 um: +64.2 / +125.2 ps, 909 ps, 11.52 um; 0.30 um: +89.7 / +168.1 ps, 952 ps,
11.52 um. 0.20 um is the longest chain at the least width (11.04 um). The NAND PMOS on EV (the
pull-up that starts the fall in pre-discharge) is the widest that still lets a gate contact sit on
the channel's top track; the other devices the least W that holds a contact.

**Measured** (tools/driver_study.py, the bench and conventions of the select driver's table:
both drivers on one EV ramp, stated loads select_load_ff / data_load_ff, ps from the EV ramp
start, EV at 50 % at 41.7 ps):

| netlist | corner | select fall to 10 % | data rise through 10 % | evaluation margin | data rise to 90 % | data fall to 10 % | select rise through 10 % | pre-discharge margin |
|---|---|---|---|---|---|---|---|---|
| schematic | typ | 296.2 | 296.2 | +0.1 | 474.9 | 194.9 | 276.2 | +81.3 |
| schematic | slow | 434.2 | 449.8 | +15.6 | 732.9 | 272.5 | 410.3 | +137.8 |
| extracted | typ | 328.3 | 368.8 | +40.5 | 556.8 | 214.1 | 335.5 | +121.4 |
| extracted | slow | 485.7 | 571.6 | +85.9 | 870.0 | 300.3 | 510.4 | +210.2 |

Runs: `python tools/driver_study.py` (schematic rows) and `python tools/driver_study.py --build build/full` (extracted rows: the netlists of that build's pex step, `python -m omtile.flow all --build build/full`), 2026-12-17 16:00 UTC, commit 6252b28 (local).

Swing at the stated load (extracted, slow): the rising data rail 0.986 VDD at the end of
evaluation, both rails 0.00 VDD at the end of pre-discharge (limits 0.9 / 0.1 VDD). The
schematic's evaluation margin at typ (+0.1 ps) is the thinnest figure; the extracted layout,
whose diffusion areas and wiring slow the chain more than the select path, has +40.5 ps.
Extracted output capacitance (klayout-pex, the cell alone): C(Y) = C(Ybar) = 0.3933 fF (mismatch
0.00 %, limit 1 %).

**Area**: 11.04 x 3.36 = 37.09 um2 (23 x 0.48 um wide), beside the kit's sg13g2_buf_1 and
sg13g2_nand2_1 (1.92 x 3.78 = 7.26 um2 each).

**Layout**: the Ybar half (with its chain) is the mirror image of the Y half; the XB inverter sits
between them. Y and Ybar are Metal2 strips on the kit's Metal2 tracks (the output pins), X and EV
Metal1 pins with a Via1 landing clear of every Metal2. Every gate of the cell table runs on this cell in the flow (pin access on its own width: the LEF's SITE omtile_site is one track wide, so a row cell may be any multiple of it); the datasheet's summary row gives the run's verdicts.
