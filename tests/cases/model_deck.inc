* included part
rin in 0 1k
