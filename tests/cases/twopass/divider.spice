* two-piece divider with a resistive wire, as signoff writes an extracted cell
.subckt divider vdd vss out
Rw0 vdd vdd__a_1_2n0 0.5
Rw1 vdd__a_1_2n0 vdd__a_1_2t3 2.0
R0 vdd__a_1_2t3 out 1k
Rw2 out out__b_4_5t1 0.25
R1 out__b_4_5t1 vss 1k
C0 out__b_4_5t1 vss 1f
.ends divider
