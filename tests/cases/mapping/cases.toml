# Cases of the mapping flow (tests/test_mapping.py). Each is an expression (expr) or a PLA (pla,
# a file beside this one or under tests/fixtures/) or a random truth table (random = {inputs,
# seed}: an output per seed, drawn with Python's random.Random(seed)), with its variable order.
# Every case is checked against dd (node counts, node by node, all 2^n vectors), placed, checked
# over the placed graph, emitted and run in Icarus from the netlist, the via map and the
# bit-stream. Optional expectations: nodes, nodes_plain, plbs, buffers.

[[case]]
id = "parity5"
expr = "a ^ b ^ c ^ d ^ e"
order = "a,b,c,d,e"
nodes = 5                 # one node a level with complement edges
nodes_plain = 9           # 1 + 2 a level below the root without
plbs = 5                  # the target: n PLBs, no buffer
buffers = 0

[[case]]
id = "parity8"
expr = "x0 ^ x1 ^ x2 ^ x3 ^ x4 ^ x5 ^ x6 ^ x7"
order = "x0,x1,x2,x3,x4,x5,x6,x7"
nodes = 8
nodes_plain = 15
plbs = 8
buffers = 0

# "DPA Resistant Logic Arrays for Security Applications", section 3.3: x1x2 + x3x4 + x5x6 has
# 2^(n+1) nodes (terminals included) under x1 < x3 < x5 < x2 < x4 < x6 and 2n + 2 under
# x1 < x2 < ... < x6 (n = 3): 14 and 6 internal nodes
[[case]]
id = "pairs_bad_order"
expr = "x1 & x2 | x3 & x4 | x5 & x6"
order = "x1,x3,x5,x2,x4,x6"
nodes = 14
nodes_plain = 14

[[case]]
id = "pairs_good_order"
expr = "x1 & x2 | x3 & x4 | x5 & x6"
order = "x1,x2,x3,x4,x5,x6"
nodes = 6
nodes_plain = 6

[[case]]
id = "mux"
expr = "s ? a : b"
order = "s,a,b"
nodes = 3

# the document's example of section 3.4, F = (X1 + X2)X3'
[[case]]
id = "doc_example"
expr = "(X1 | X2) & ~X3"
order = "X1,X2,X3"
nodes = 3

[[case]]
id = "mixed_ops"
expr = "!(a ^ b) | (c ? d & ~a : 1) & !0"
order = "d,c,b,a"

# constant outputs: one buffer PLB on the constant data pair, no ROBDD node
[[case]]
id = "constant0"
expr = "a & ~a"
order = "a"
nodes = 0
plbs = 1

[[case]]
id = "constant1"
expr = "a | !a"
order = "a"
nodes = 0
plbs = 1

[[case]]
id = "random4"
random = { inputs = 4, seeds = [1, 2, 3] }
order = "r0,r1,r2,r3"

[[case]]
id = "random6"
random = { inputs = 6, seeds = [11] }
order = "r0,r1,r2,r3,r4,r5"

[[case]]
id = "random8"
random = { inputs = 8, seeds = [7] }
order = "r0,r1,r2,r3,r4,r5,r6,r7"

[[case]]
id = "adder2"
pla = "adder2.pla"        # three outputs sharing one ROBDD

[[case]]
id = "sbox8"
pla = "../../fixtures/des_sbox8.pla"
order = "b1,b2,b3,b4,b5,b6"
