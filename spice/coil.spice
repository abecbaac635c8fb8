* coil placeholder until the block is designed
.subckt coil
.ends coil
