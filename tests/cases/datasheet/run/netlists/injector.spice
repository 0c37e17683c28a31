* injector, extracted by Magic
.subckt injector TESTIN TEST_EN INJ VSS
.ends injector
