* The cells of bench model
.subckt leaf in out
Rdrawn in out 1.1k
.ends
