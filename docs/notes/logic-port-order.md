# nascam_logic: subcircuit port order

What failed: the first smoke run of build/nascam_logic.spice showed every internal node of the logic near
0 V; the logic's VDD pin was left floating while the bench's VDD was at 1.2 V.

Cause: ngspice 45 replaces a node name on an X line that equals a `.param` name with `{name}` from the
100th node on (found by bisection: 99 nodes before it pass, 100 fail). The first port order put VDD at node
130, and sign-off decks define `.param vdd`, so the logic's VDD becomes a separate, floating node named
`{vdd}`, with no warning. Yosys (read_slang) also writes the top module's ports in its own order (ADDR
first), so the netlist header is no source for the order either.

Fix: the generator takes the port order from the ANSI header of rtl/nascam_logic.sv and checks the
netlist against it, and puts VDD VSS ahead of the signals (`--supplies first`, the default), so the expanded
netlist holds no `{vdd}` node. Every other subcircuit of the macro keeps its supplies within the first 99
nodes (nascam_core has VDD at node 90).
