* two bodies coupled to each other
.subckt two a b c d vss
X1 a b vss rhigh l=2u w=0.5u
X2 c d vss rhigh l=2u w=0.5u
C1 body1 a 0.02f
C2 body1 b 0.02f
C3 body1 body2 0.01f
C4 body2 c 0.02f
C5 body2 d 0.02f
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
.ends two
