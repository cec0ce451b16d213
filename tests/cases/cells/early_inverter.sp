* the kit's sg13g2_inv_1 with its input shifted up by 0.25 V, so that it switches when A is near
* 0.2 V: at a slow rising ramp its output crosses 50% before A does, a negative delay
.subckt early_inverter Y A VDD VSS
vshift inner A 0.25
xinverter Y inner VDD VSS sg13g2_inv_1
.ends
