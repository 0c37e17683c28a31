* ld1, extracted by the project
.subckt ld1
.ends ld1
