* Lumped coil at Q = 12 at its working frequency f, with series metal resistance rs
.subckt coil a b l=0.5n f=5.1g q=12 rs=0.3
L1 a mid {l}
R1 mid b {rs}
R2 a b {q*2*3.14159265*f*l}
.ends coil
