* bitline wire of the column outside the latch, taken from the drawn column for the schematic and the latch benches
* From build/extracted/column.spice and sense_latch.spice: RBL 22.06 fF of wire in the column less 11.02 fF inside the latch, WBL 16.97 fF (none in the latch).
* The drawn column carries its own wire, so its layout matches the empty cell in column_wire_drawn.sp.
.subckt column_wire WBL RBL VSS
XWBL WBL VSS cparasitic c=17.0f
XRBL RBL VSS cparasitic c=11.0f
.ends column_wire
