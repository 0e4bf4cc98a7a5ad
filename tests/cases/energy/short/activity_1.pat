# D of bits 7 to 0, one word a clock cycle: two warm-up cycles, then eight measured
01010101
10101010
01010101
10101010
01010101
10101010
01010101
10101010
01010101
