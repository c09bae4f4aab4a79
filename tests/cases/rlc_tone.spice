tone into a parallel tank at 28 GHz, loaded Q near 15
.param drive=28e9
vsrc src 0 dc 0 sin(0 0.1 {drive})
rsrc src n 2k
ltank n 0 284p
ctank n 0 113.77f
rtank n 0 1.2k
