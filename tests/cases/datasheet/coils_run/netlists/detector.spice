* detector, extracted by the project
.subckt detector
.ends detector
