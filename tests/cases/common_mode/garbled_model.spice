* A spiral model whose resistor has no value that ngspice can read
.subckt inductor3 LA LC LB B w=8e-6 s=2.1e-6 d=125e-6 nr_r=4 ra=0 rb=0 va=0 vb=0 ta=0 tb=0
Ra LA LC r=fifty
Rb LC LB r=fifty
.ends inductor3
