# D of bits 7 to 0, one word a clock cycle: two warm-up cycles, then eight measured
# each bit toggles every second cycle, the bits in four phases
11001101
01100110
00110011
10011001
11001100
01100110
00110011
10011001
11001100
01100110
