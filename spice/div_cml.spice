* div_cml placeholder until the block is designed
.subckt div_cml
.ends div_cml
