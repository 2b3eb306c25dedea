.include la_stage.spice

.subckt la inp inn o1p o1n outp outn VDD VSS
xstage1 inp inn o1p o1n VDD VSS la_stage
xstage2 o1p o1n o2p o2n VDD VSS la_stage
xstage3 o2p o2n outp outn VDD VSS la_stage
.ends
