* the two-resistor case with the resistors, the capacitors and the tie-off written the other way round
.subckt two g_in gate rf vss
X2 vss rf vss rhigh l=6u w=0.5u
X1 gate g_in vss rhigh l=2u w=0.5u
C4 vss body 0.3f
C3 rf body 0.005f
C2 gate body 0.03f
C1 g_in body 0.03f
Rfloat0 0 body 1e15
.ends two
