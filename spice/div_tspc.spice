* div_tspc placeholder until the block is designed
.subckt div_tspc
.ends div_tspc
