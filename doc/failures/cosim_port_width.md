# Wide d_cosim port and wide bridges

Case. The whole-circuit logic first had one 274-bit output vector, bridged to the analog side by one dac_bridge of 274 nodes. In ngspice the run either stopped while reading the circuit with `realloc: can't allocate -2147483648 bytes`, crashed, or hung without advancing time.

Cause. Two limits met at once. The Icarus shim of d_cosim keeps the value of each Verilog port in one 32-bit word, so a port wider than 32 bits cannot be passed (a 274-bit port hangs the run). A bridge instance with many nodes also breaks ngspice, independent of the logic. On this machine dac_bridge instances of 200, 254, 255 and 274 nodes failed, with the realloc error or a segmentation fault, while instances of up to 190 nodes ran and splits into instances of at most 127 nodes ran every time.

Fix. newtap_cosim sends its output in nine ports of at most 32 bits, highest first (18 bits, then eight of 32). The instance's node list is the same as for one vector, MSB first. Decks bridge the outputs in instances of at most 127 nodes, for example xflag with the codes, therm, and therm_n.
