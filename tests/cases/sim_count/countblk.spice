* countblk: the DUT of tests/test_sim_counts.tcl's decks, an RC low-pass (no kit device: the counts are ngspice's)
.subckt countblk a b vss
R1 a b 1k
C1 b vss 1p
.ends
