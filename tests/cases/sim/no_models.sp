* no_models.sp : a deck that loads no kit section
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
