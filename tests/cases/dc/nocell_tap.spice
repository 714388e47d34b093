* nocell_tap -- a made-up cell with supplies only, written as SPICE for the DC test's supply
* current check: 1 GOhm between VDD and VSS, so the VDD source delivers VDD / 1 GOhm
* (1.2 nA at 1.2 V, 1.08 nA at 1.08 V).
.SUBCKT nocell_tap VDD VSS
R1 VDD VSS 1e9
.ENDS
