* the kit's sg13g2_inv_1 behind a series resistor on its output, far weaker than the probe's
* first window allows for; its output edge into a load C is an RC charge, 20-80% in ln(4) R C
.subckt weak_inverter Y A VDD VSS
xinverter inner A VDD VSS sg13g2_inv_1
rseries inner Y 200k
.ends

* ten times weaker again, for loads whose edge outlasts every window the probe may double to
.subckt weaker_inverter Y A VDD VSS
xinverter inner A VDD VSS sg13g2_inv_1
rseries inner Y 2meg
.ends
