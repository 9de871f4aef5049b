* a schematic with a port that the extraction lacks
.subckt cell IN OUT VDD VSS EN
.ends
