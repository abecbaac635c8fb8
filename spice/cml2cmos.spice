* cml2cmos placeholder until the block is designed
.subckt cml2cmos
.ends cml2cmos
