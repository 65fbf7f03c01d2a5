* bench conditions of csa from cells/csa.json by also_sized.generate; edit the specification and size again, not this file
.param cdet=5e-13 qfull=1e-15 peaking=1e-06
