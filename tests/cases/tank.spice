tank with a cubic negative conductance, kicked at 30 ns
.param gneg=31.6u
ltank n 0 1n
ctank n 0 15.8f
rloss n 0 1e6
bneg n 0 i = -gneg*v(n) + 0.42*v(n)*v(n)*v(n)
ikick 0 n pulse(0 1u 30n 5p 5p 10p)
