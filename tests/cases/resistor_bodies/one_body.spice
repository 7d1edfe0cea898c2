* one gate resistor whose body couples to its terminals, a throw line and the bulk
.subckt one g_in gate rf vss
X1 g_in gate vss rhigh l=2u w=0.5u
C1 body g_in 0.02f
C2 gate body 0.06f
C3 body rf 0.004f
C4 body vss 0.3f
C5 gate vss 10f
Rfloat0 body 0 1e15
.ends one
