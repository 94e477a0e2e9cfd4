include = "LIMITS"

[[spec]]
name = "own_row"
figure = "tree.settle_lsb"
max = 0.15
unit = "LSB"
about = "Residue after a step"
