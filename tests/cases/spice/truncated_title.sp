* template cut before its first dot statement
R1 in out ${r}
C1 out 0 ${c}
