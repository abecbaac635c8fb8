* dco_core placeholder until the block is designed
.subckt dco_core
.ends dco_core
