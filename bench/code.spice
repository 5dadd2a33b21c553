* trim code from the count N = c + 32 on vcount (default code 0); trim5 is the inverse of N[5]
vcount count 0 dc 32
bcode5 code5 0 v = (1 - floor(v(count) / 32 + 0.01)) * vdd
bcode4 code4 0 v = (floor(v(count) / 16 + 0.01) - 2 * floor(v(count) / 32 + 0.01)) * vdd
bcode3 code3 0 v = (floor(v(count) / 8 + 0.01) - 2 * floor(v(count) / 16 + 0.01)) * vdd
bcode2 code2 0 v = (floor(v(count) / 4 + 0.01) - 2 * floor(v(count) / 8 + 0.01)) * vdd
bcode1 code1 0 v = (floor(v(count) / 2 + 0.01) - 2 * floor(v(count) / 4 + 0.01)) * vdd
bcode0 code0 0 v = (floor(v(count) + 0.01) - 2 * floor(v(count) / 2 + 0.01)) * vdd
