* trim code from the count N = c + 32 on vcount (default code 0); trim5 is the inverse of N[5]
* between whole counts each bit moves linearly to its value at the next count, so a sweep can step finer
vcount count 0 dc 32
.func countbit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
.func countlevel(x, weight) {(1 - x + floor(x)) * countbit(floor(x), weight) + (x - floor(x)) * countbit(floor(x) + 1, weight)}
bcode5 code5 0 v = (1 - countlevel(v(count) + 1e-6, 32)) * vdd
bcode4 code4 0 v = countlevel(v(count) + 1e-6, 16) * vdd
bcode3 code3 0 v = countlevel(v(count) + 1e-6, 8) * vdd
bcode2 code2 0 v = countlevel(v(count) + 1e-6, 4) * vdd
bcode1 code1 0 v = countlevel(v(count) + 1e-6, 2) * vdd
bcode0 code0 0 v = countlevel(v(count) + 1e-6, 1) * vdd
