* no closing line
.subckt small a vss
Cw0 a vss 1f
