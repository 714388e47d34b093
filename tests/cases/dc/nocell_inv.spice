* A made-up cell for the DC-test path of the sim step (check = "dc"): a CMOS inverter of kit
* devices, written as SPICE, not derived from any layout. It is not a cell of the project; it
* stands in for the extracted netlist of a cell with no logic protocol.
.SUBCKT nocell_inv IN OUT VDD VSS
XN OUT IN VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
XP OUT IN VDD VDD sg13_lv_pmos w=6e-07 l=1.3e-07
.ENDS nocell_inv
