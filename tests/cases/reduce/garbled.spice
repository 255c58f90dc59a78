* a capacitor without its value
.subckt small a b vss
Cw0 a b
.ends small
