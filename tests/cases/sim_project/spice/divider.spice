.subckt divider top mid bottom
R1 top mid 3k
R2 mid bottom 2k
.ends
