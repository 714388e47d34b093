Edge (end-cap and tap) cell that ends each row of tiles: 0.96 x 3.36 um = 3.2256 um2, no devices
and no signal pins. It is drawn with its outer side at x = 0. At the left end of a row it is
placed as drawn; at the right end it is mirrored in x (LEF SYMMETRY X Y, so it also goes in
mirrored rows).

**What it holds.** The Metal1 rails (VSS at y = 0, VDD at y = 3.36, 0.52 um wide, centred on the
row edges) run on from the abutting cell. There is one ptap1 (P+ Activ in pSD, one contact to VSS)
and one ntap1 (N+ Activ in NWell, one contact to VDD). Each sits on the abutting cell's tap strip,
so the strips join. The row's NWell and pSD end inside the edge cell: the abutting cell's NWell
overhang (0.24 um) and pSD overhang (pSD.c1) land inside it. The edge cell's own NWell and ptap
pSD end at its outer side. Like the abutting cell, they overhang its inner side, so a lone edge
cell keeps NW.e. Nothing is drawn on Metal2 or above, and the LEF has no OBS, so the array's
dual-rail global pairs (Metal2/Metal3) may run over the edge cell or end on it.

**Width.** The ntap contact has to sit NW.e + Cnt.c inside an NWell that ends at the outer side,
and on the abutting cell's tap-contact grid (0.24 + k x 0.48 um), so that Cnt.b holds between
both cells' contacts. The first such position is 0.72 um; half a grid step past it gives 0.96 um.
One track (0.48 um) would be enough only if the NWell overhung the outer side as the PLB's does,
and then the row would not be closed.

**Taps and LVS.** The taps carry no "well" or "sub!" label. The kit's LVS deck therefore extracts
no ntap1/ptap1 device for them: each tap joins its well to its rail, as in the kit's standard
cells. The schematic is an empty .SUBCKT omtile_edge VDD VSS (written as SPICE). The kit deck
purges the layout netlist (its RF-MOS model mapping calls netlist.purge), and that drops any
circuit without devices. As a result, the kit LVS of a device-less cell on its own compares
nothing and reports "Netlists don't match". The same happens to the kit's own sg13g2_fill_1
against the kit CDL. So the lvs step checks the edge cell beside the PLB (spec `context`):
- **Lone cell:** the edge cell beside a PLB whose own tap contacts are removed, flattened, against
  a reference that instantiates both by position. Here only the edge cell's taps tie the PLB's
  wells. If either tap loses its contact, the PLB's MOS bulks float and LVS fails on VDD or VSS.
- **4 x 4 positional array:** four mirrored rows, each edge, PLB, PLB, edge.

**DC test (check = "dc").** The sim step runs it at every corner and checks two things:
- **Well ties:** in the LVS database of that lone-cell run, every NWell shape lies on net VDD,
  and the substrate at a bare point of the edge cell (nothing drawn there) lies on net VSS.
- **Supply current:** with VDD and VSS applied, the current from VDD is at most
  `max_supply_na` = 0.001 nA. That is about 4 % of one PLB's leakage current. The extraction
  holds only coupling capacitance (no device), so the measured current is the solver's, about
  1e-12 nA at typ and 0 at slow. The test would catch any resistive or device path that an
  extraction finds.

**Views.**
- **LEF:** CLASS ENDCAP PRE (LEF 5.8), no SITE (its width is not the tile pitch), pins VDD/VSS as
  the rails, USE POWER/GROUND, SHAPE ABUTMENT. OpenROAD's LEF reader accepts it with no warning.
- **Verilog model:** an empty module, so that a netlist which instantiates the cell elaborates.
- **Liberty:** none (spec `liberty = false`). The cell has no logic pin and no arc. Its area is
  in the LEF. The leakage a Liberty could state would be the figure above, which the extraction
  models as zero (the well junctions are not in it). OpenROAD places and reports LEF-only
  ENDCAP masters, and synthesis never uses it, so a Liberty would add a file but no information.
  A library user who needs the cell in a Liberty-driven power report would need one with
  area, pg_pins and a junction-leakage figure taken from the kit's diode models. We have not
  made one.

**Steps that do not apply.**
- pinaccess: no signal pins.
- char, sta, xcheck: no arcs.
- balance: no dual-rail pairs.
- chain: no chain path.
- compare: another cell is set beside the kit reference.

The xor step compares Activ and Metal1, since the cell has no GatPoly.
