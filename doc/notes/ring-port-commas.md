# Ring: bus lists in the netlisted port line

xschem writes the port line of ring.sch as a commented header in which every bus is a comma-separated list. When that header was turned into a .subckt line, ngspice 45 misread the continuation line that begins with the fine_n list. The ports after it shifted without an error, so ck_loop and ck_out became internal nets and the testbench saw no clock.

The port line is now written with spaces between the bus bits before it is included. The netlist that xschem writes for an instance of ring.sym already uses spaces.
