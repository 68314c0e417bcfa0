! laclna_mx, high gain, saved as a netlist by mistake
# GHz S DB R 50
2.400 -20.83 0 14.29 0 -200 0 -9.54 0
2.440 -20.83 0 14.29 0 -200 0 -9.54 0
2.4835 -20.83 0 14.29 0 -200 0 -9.54 0
