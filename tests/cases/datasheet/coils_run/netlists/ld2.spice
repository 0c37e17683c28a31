* ld2, extracted by the project
.subckt ld2
.ends ld2
