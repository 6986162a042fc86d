* Lumped coil at Q = 12 at its working frequency f, metal resistance rs included
.subckt coil a b l=0.5n f=5.1g q=12 rs=0.3
* The parallel loss makes up what rs leaves of 1/Q, so the whole coil has Q = q at f:
* with X = 2 pi f l, Rp = (rs^2 + X^2) / (X/q - rs).
.param x={2*3.14159265*f*l}
L1 a mid {l}
R1 mid b {rs}
R2 a b {(rs*rs + x*x)/(x/q - rs)}
.ends coil
