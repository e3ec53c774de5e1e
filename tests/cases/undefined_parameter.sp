tester deck with an undefined parameter
v1 a 0 {missing}
r1 a 0 1k
.end
