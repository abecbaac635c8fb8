* sdm1 placeholder until the block is designed
.subckt sdm1
.ends sdm1
