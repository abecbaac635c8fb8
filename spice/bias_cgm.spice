* bias_cgm placeholder until the block is designed
.subckt bias_cgm
.ends bias_cgm
