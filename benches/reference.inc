* idac8 reference through its source resistance
vref vref_src 0 0.6
rref vref_src vref 1k
