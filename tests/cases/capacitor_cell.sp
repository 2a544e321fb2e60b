* Made-up cell whose pin A is 1.5 fF to VSS behind 2 kohm, for the pin capacitance hand check
.subckt TESTCAPx1 VSS VDD A Y
ra A inner 2k
ca inner VSS 1.5f
ry Y VSS 1k
.ends
