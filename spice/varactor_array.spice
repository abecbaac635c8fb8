* varactor_array placeholder until the block is designed
.subckt varactor_array
.ends varactor_array
