* aalsig_core, extracted by Magic
.subckt aalsig_core
.ends aalsig_core
