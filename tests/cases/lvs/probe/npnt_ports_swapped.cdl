.SUBCKT npnt B C E
Q1 C B E sub! npn13G2 le=900n we=70n Nx=1 m=1
.ENDS npnt
