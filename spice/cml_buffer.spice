* cml_buffer placeholder until the block is designed
.subckt cml_buffer
.ends cml_buffer
