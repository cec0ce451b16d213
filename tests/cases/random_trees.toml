# Random RC trees of the rounding study (python -m osric bench trees). Each seed makes one
# tree; the list is fixed, so the study is the same on every run.
seeds = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63, 64, 65, 66, 67, 68, 69, 70, 71, 72, 73, 74, 75, 76, 77, 78, 79, 80, 81, 82, 83, 84, 85, 86, 87, 88, 89, 90, 91, 92, 93, 94, 95, 96, 97, 98, 99, 100, 101, 102, 103, 104, 105, 106, 107, 108, 109, 110, 111, 112, 113, 114, 115, 116, 117, 118, 119, 120]

# node count drawn from this range, root included
nodes = [20, 60]

# each resistor and each node's capacitance drawn log-uniform from these ranges, so that via-like
# milliohm pieces sit beside kilohm wires
resistance_kohm = [0.001, 3.16]
capacitance_ff = [0.01, 10.0]

# a new node hangs off one of the last four nodes with this probability, else off any earlier node
chain_fraction = 0.7

# sinks sit on every leaf and on this fraction of the other nodes
extra_sink_fraction = 0.2
