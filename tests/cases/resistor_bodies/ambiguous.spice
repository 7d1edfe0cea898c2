* a body coupled about equally to both terminals of two resistors
.subckt two g_in gate rf vss
X1 g_in gate vss rhigh l=2u w=0.5u
X2 rf vss vss rhigh l=6u w=0.5u
C1 body g_in 0.03f
C2 body gate 0.03f
C3 body rf 0.02f
C4 body vss 0.3f
Rfloat0 body 0 1e15
.ends two
