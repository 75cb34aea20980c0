* extraction with an inductor, which the reader does not know
.subckt amp a b
Rw0 a a__x1 10
L0 a__x1 b 1n
.ends amp
