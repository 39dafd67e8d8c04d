.subckt bad a vss
Cw0 a vss one_femto
.ends bad
