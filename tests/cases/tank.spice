tank with a cubic negative conductance, kicked at 0.5 ns
.param gneg=31.6u ctank=15.8f
ltank n 0 1n
ctank n 0 {ctank}
rloss n 0 1e6
bneg n 0 i = -gneg*v(n) + 0.42*v(n)*v(n)*v(n)
ikick 0 n pulse(0 1u 0.5n 5p 5p 10p)
