* injector, extracted by Magic
.subckt injector
.ends injector
