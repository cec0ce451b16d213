* input A: 4 fF to ground, nothing else; Y held low by a resistor
.subckt hand_capacitor Y A VDD VSS
cpin A VSS 4f
rout Y VSS 1meg
.ends
