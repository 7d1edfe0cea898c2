* a capacitor whose value is not a number
.subckt one g_in gate vss
X1 g_in gate vss rhigh l=2u w=0.5u
C1 body g_in 0.02f
C2 body gate two_femtofarads
C3 body vss 0.3f
Rfloat0 body 0 1e15
.ends one
