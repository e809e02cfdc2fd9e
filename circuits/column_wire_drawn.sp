* bitline wire of the drawn column, which comes from extraction and has no device
.subckt column_wire WBL RBL VSS
.ends column_wire
