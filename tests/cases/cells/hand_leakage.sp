* leakage by resistors: 1 MOhm across the supply and 2 MOhm from A to ground
.subckt hand_leakage Y A VDD VSS
rsupply VDD VSS 1meg
rpin A VSS 2meg
rout Y VSS 1meg
.ends
