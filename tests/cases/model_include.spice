.subckt leaf in out
Rleaf in out 1k
.ends leaf
.subckt level in out
Xone in mid leaf
Xtwo mid out leaf
.ends level
