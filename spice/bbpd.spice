* bbpd placeholder until the block is designed
.subckt bbpd
.ends bbpd
