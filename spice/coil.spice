* coil: lumped on-chip inductor with Q held at both band edges
* Rp sets the Q slope and Rs the level, so Q equals q at 3.1 GHz and at 8 GHz
* and peaks about 11% higher between them.
.subckt coil a b l=1n q=10
* 2 pi 3.1 GHz and 2 pi 8 GHz
.param w1 = 1.9477874e10
.param w2 = 5.0265482e10
.param rpar = {q*l*(w1 + w2)}
.param rnom = {w1*w2*l/(q*(w1 + w2))}
* exact root of rs + rs^2/rpar = rnom
.param rser = {rpar*(sqrt(1 + 4*rnom/rpar) - 1)/2}
lcore a mid {l}
rser mid b {rser} noisy=1
rpar a b {rpar} noisy=1
.ends coil
