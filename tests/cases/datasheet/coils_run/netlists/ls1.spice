* ls1, extracted by the project
.subckt ls1
.ends ls1
