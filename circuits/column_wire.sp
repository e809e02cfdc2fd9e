* bitline wire of the column, estimated for the schematic: 16 cells of 3 um at 0.15 fF/um
* The drawn column carries its own wire, so its layout matches the empty cell in column_wire_drawn.sp.
.subckt column_wire WBL RBL VSS
XWBL WBL VSS cparasitic c=7.2f
XRBL RBL VSS cparasitic c=7.2f
.ends column_wire
