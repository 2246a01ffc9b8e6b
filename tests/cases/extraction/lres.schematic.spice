.subckt lres la lb lc
*.PININFO la:B lb:B lc:B
XL1 la lc lb sub inductor3 w=8u s=2.1u d=125u nr_r=4
.ends
