* extraction whose fourth line has a capacitor with a garbled value
.subckt amp a b
Rw0 a a__x1 10
Cw0 a__x1 b 1.2.3f
.ends amp
