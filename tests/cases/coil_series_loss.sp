* Coil whose parallel loss alone sets Q, with the metal's rs added in series on top
.subckt coil a b l=0.5n f=5.1g q=12 rs=0.3
L1 a mid {l}
R1 mid b {rs}
R2 a b {q*2*3.14159265*f*l}
.ends coil
