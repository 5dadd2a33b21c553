* floating capacitor node fed by a current
v1 a 0 1
c1 a b 1p
r2 c 0 1k
i2 0 b 1u
